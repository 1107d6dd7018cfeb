import pytest

from decks import deck, write_netlist
from switch_noise import DECK, switch_noise


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return write_netlist(tmp_path_factory.mktemp("netlist") / "amplifier.spice")


def circuit(text):
    lines = text.splitlines()
    return lines[1:next(index for index, line in enumerate(lines) if line.startswith("optran ")) + 1]


def test_switch_deck_runs_the_noise_bench_circuit():
    assert circuit(DECK.read_text()) == circuit(deck("noise"))


def test_switch_deck_names_the_series_switch():
    text = DECK.read_text()
    assert "noise2.inoise_total.m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5" in text
    assert "noise3.onoise.m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5" in text
    assert "/sqrt(abs(switch_density_power)+1e-60)" in text and "/sqrt(abs(switch_total_power)+1e-60)" in text


def test_switch_contribution_at_tt_is_far_under_the_total(netlist, tmp_path):
    figures = switch_noise(netlist, tmp_path)
    assert abs(figures["switch_1k_nv"]) < 1e-3
    assert abs(figures["switch_total_uv"]) < 1e-3


def test_missing_figure_fails(netlist, tmp_path):
    text = DECK.read_text().replace("print switch_1k_nv switch_total_uv", "print switch_1k_nv")
    planted = tmp_path / "switch_noise.sp"
    planted.write_text(text)
    with pytest.raises(SystemExit, match="printed no switch_total_uv"):
        switch_noise(netlist, tmp_path / "run", planted)


def test_unknown_device_fails(netlist, tmp_path):
    text = DECK.read_text().replace("m.xdut.xms.", "m.xdut.xmnone.")
    planted = tmp_path / "switch_noise.sp"
    planted.write_text(text)
    with pytest.raises(SystemExit, match="switch noise at tt"):
        switch_noise(netlist, tmp_path / "run", planted)


def test_unknown_corner_fails(netlist, tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        switch_noise(netlist, tmp_path, corner="nokit")
