import re
import stat
import sys
import textwrap

import pytest

from almar.gmid import grid
from almar.gmid.build import build_tables
from almar.gmid.sweep import SweepError, deck, run

FAKE = textwrap.dedent("""\
    #!{python}
    import pathlib, sys
    mode = {mode!r}
    folder = pathlib.Path.cwd()
    vgs = [round(index * {step}, 4) for index in range({points})]
    names = ["v-sweep"] + {names!r}
    skipped = 0
    for vsb in {vsb!r}:
        for vds in {vds!r}:
            if mode == "missing" and (vsb, vds) == ({vsb!r}[-1], {vds!r}[-1]):
                continue
            rows = vgs[:-1] if mode == "short" and (vsb, vds) == (0.0, 0.1) else vgs
            lines = [" ".join(names)]
            for gate in rows:
                lines.append(" ".join([repr(gate)] + ["1e-6"] * (len(names) - 1)))
            name = "sweep_%g_%g.txt" % (vsb, vds)
            (folder / name).write_text("\\n".join(lines) + "\\n")
    if mode == "crash":
        sys.exit(1)
    if mode != "cut":
        print("almar sweep complete")
""")


def fake_ngspice(folder, mode, device="nfet_g5v0d10v5"):
    from almar.gmid.sweep import vectors

    names = [name for index in range(len(grid.LENGTHS_UM)) for name in vectors(device, index)]
    script = folder / f"ngspice_{mode}"
    script.write_text(FAKE.format(python=sys.executable, mode=mode, step=grid.VGS_STEP, points=grid.VGS_POINTS,
                                  names=names, vsb=list(grid.VSB), vds=list(grid.VDS)))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


@pytest.fixture
def kit(monkeypatch, tmp_path):
    root = tmp_path / "pdk"
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_deck_sweeps_once_without_reset(kit):
    text = deck("nfet_g5v0d10v5", "ss", 125)
    assert text.count(".lib ") == 1 and "reset" not in text
    assert sum(line.startswith("xm") for line in text.splitlines()) == len(grid.LENGTHS_UM)
    ammeters = [line for line in text.splitlines() if re.fullmatch(r"vd\d+ d d\d+ 0", line)]
    assert len(ammeters) == len(grid.LENGTHS_UM)
    assert "set num_threads=1" in text and f"set rndseed={grid.SEED}" in text
    assert "dc vg 0 3.65 0.025" in text
    assert "foreach vsb 0 0.3 0.6 0.9 1.2" in text
    assert "foreach vds 0.1 0.2 0.3 0.5 0.8 1.2 1.65 2.2 3 3.63" in text
    assert "alter vb dc = -$vsb" in text and "alter vd dc = $vds" in text


def test_pmos_deck_sweeps_negative_voltages(kit):
    text = deck("pfet_g5v0d10v5", "tt", 27)
    assert "dc vg 0 -3.65 -0.025" in text
    assert "alter vb dc = $vsb" in text and "alter vd dc = -$vds" in text


def test_complete_run_writes_a_table(kit, tmp_path):
    path = run("nfet_g5v0d10v5", "tt", 27, build=tmp_path / "tables", ngspice=fake_ngspice(tmp_path, "good"))
    assert path.is_file()


@pytest.mark.parametrize("mode,message", [
    ("crash", "ngspice exited with 1"),
    ("cut", "stopped before the end of the sweep"),
    ("missing", "sweep_1.2_3.63.txt was not written"),
    ("short", "146 rows"),
])
def test_failed_or_partial_run_writes_no_table(kit, tmp_path, mode, message):
    build = tmp_path / "tables"
    good = run("nfet_g5v0d10v5", "tt", 27, build=build, ngspice=fake_ngspice(tmp_path, "good"))
    with pytest.raises(SweepError, match=message):
        run("nfet_g5v0d10v5", "tt", 27, build=build, ngspice=fake_ngspice(tmp_path, mode))
    assert not good.exists()
    assert not list(build.rglob("*.npz")) and not list(build.rglob("*.partial"))


def test_unknown_device_and_process_are_refused(kit, tmp_path):
    with pytest.raises(SweepError, match="unknown device nokit_nfet"):
        run("nokit_nfet", "tt", 27, build=tmp_path)
    with pytest.raises(SweepError, match="unknown process xx"):
        run("nfet_g5v0d10v5", "xx", 27, build=tmp_path)


def test_missing_kit_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(SweepError, match="no model library"):
        deck("nfet_g5v0d10v5", "tt", 27)


def test_build_fails_when_one_table_fails(kit, tmp_path, monkeypatch):
    import almar.gmid.build as build

    def flaky(device, process, temperature, build=None):
        if process == "ss":
            raise SweepError("ngspice exited with 1")
        return tmp_path / f"{device}_{process}.npz"

    monkeypatch.setattr(build, "run", flaky)
    lines = []
    with pytest.raises(SweepError, match="1 of 2 tables failed"):
        build_tables(tmp_path, 2, [("nfet_g5v0d10v5", "tt", 27), ("nfet_g5v0d10v5", "ss", 27)], report=lines.append)
    assert sum(line.startswith("table ") for line in lines) == 2
    assert any("FAILED" in line for line in lines)
