import math
import stat
import sys

import pytest

from almar.gmid.accuracy import Case, Result, percentile, summary
from almar.gmid.reference import Bias, Operating, ReferenceError, deck, parse, run_corner

NMOS = Bias("nfet_g5v0d10v5", "tt", 27, 5.0, 1.2, 1.0, 1.65, 0.3)
PMOS = Bias("pfet_g5v0d10v5", "tt", 27, 2.0, 0.7, 1.2, 2.0, 0.0)
NAME = "@m.x0.msky130_fd_pr__nfet_g5v0d10v5"
VALUES = {"id": 1e-5, "isub": 1e-12, "gm": 9e-5, "gds": 1.2e-7, "gmbs": 3e-5, "vth": 0.9, "vdsat": 0.15}


def output(values=VALUES, cgg=-1.5e-14, extra=""):
    lines = [f"{NAME}[{name}] = {value:e}" for name, value in values.items()]
    lines.append(f"cgg0 = {cgg:e}")
    return "\n".join(lines) + "\n" + extra


@pytest.fixture
def kit(monkeypatch, tmp_path):
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_deck_biases_each_device_on_its_own_sources(kit):
    text = deck([NMOS, PMOS], "tt", 27)
    assert "vg0 g0 0 dc 1 ac 1" in text and "vd0 d0 0 1.65" in text and "vb0 b0 0 -0.3" in text
    assert "vg1 g1 0 dc -1.2 ac 1" in text and "vd1 d1 0 -2" in text and "vb1 b1 0 0\n" in text
    assert "x1 d1 g1 0 b1 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.7 nf=1" in text
    assert "set num_threads=1" in text and "reset" not in text


def test_parse_reads_every_figure_and_the_gate_capacitance():
    found, = parse(output(), [NMOS])
    assert found == Operating(id=1e-5, isub=1e-12, gm=9e-5, gds=1.2e-7, gmb=3e-5, cgg=1.5e-14, vth=0.9, vdsat=0.15)
    assert found.gm_id == pytest.approx(9.0)


@pytest.mark.parametrize("text,message", [
    (output({name: value for name, value in VALUES.items() if name != "gds"}), r"\[gds\] 0 times"),
    (output(extra=f"{NAME}[gm] = 1e-5\n"), r"\[gm\] 2 times"),
    (output(values=dict(VALUES, gm=math.nan)), r"\[gm\] 0 times"),
    (output().replace("cgg0 = ", "cgg0 = oops "), "cgg0 0 times"),
])
def test_parse_refuses_missing_repeated_or_garbled_figures(text, message):
    with pytest.raises(ReferenceError, match=message):
        parse(text, [NMOS])


def fake(folder, text, status=0):
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\nprint({text!r})\nsys.exit({status})\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_a_crashed_run_is_an_error(kit, tmp_path):
    with pytest.raises(ReferenceError, match="ngspice exited with 1"):
        run_corner(tmp_path / "run", [NMOS], "tt", 27, fake(tmp_path, output(), status=1))


def test_a_reported_error_is_an_error(kit, tmp_path):
    with pytest.raises(ReferenceError, match="ngspice reported 'Error: no such vector'"):
        run_corner(tmp_path / "run", [NMOS], "tt", 27, fake(tmp_path, output(extra="Error: no such vector")))


def test_a_clean_run_is_read(kit, tmp_path):
    found, = run_corner(tmp_path / "run", [NMOS], "tt", 27, fake(tmp_path, output()))
    assert found.cgg == pytest.approx(1.5e-14, rel=1e-6, abs=0)


CASE = Case("n_tt_27_00", "nfet_g5v0d10v5", "tt", 27, 5.0, 1.2, 1.7, 0.4, 1.1, 10.0)


def result(**errors):
    judged = Result(CASE)
    judged.errors.update(errors)
    return judged


@pytest.mark.parametrize("name,limit", [("id", 0.02), ("gm", 0.02), ("gds", 0.05), ("gm_id_key", 0.03)])
def test_a_case_just_past_its_limit_misses(name, limit):
    assert result(**{name: limit * 0.999}).misses() == []
    assert result(**{name: -limit * 0.999}).misses() == []
    assert result(**{name: limit * 1.001}).misses() == [name]
    assert result(**{name: -limit * 1.001}).misses() == [name]


@pytest.mark.parametrize("order", [(0.01, -0.03, 0.002), (0.002, -0.03, 0.01), (-0.03, 0.01, 0.002)])
def test_summary_takes_the_worst_magnitude_in_any_order(order):
    rows = summary([result(id=value, gm=value, gds=value, cgg=value, gmb=value, isub=value, gm_id_key=value)
                    for value in order])
    count, middle, high, worst = rows["id"]
    assert count == 3
    assert worst == pytest.approx(0.03)
    assert middle == pytest.approx(0.01)


def test_summary_needs_every_quantity():
    with pytest.raises(RuntimeError, match="no case judged gds"):
        summary([result(id=0.01, gm=0.01, cgg=0.01, gmb=0.01, gm_id_key=0.01)])


def test_percentile_against_a_hand_value():
    assert percentile([4.0, 1.0, 3.0, 2.0, 5.0], 0.9) == pytest.approx(4.6)
    assert percentile([2.0], 0.9) == 2.0
