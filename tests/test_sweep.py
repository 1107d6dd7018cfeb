import re
import stat
import struct
import sys
import textwrap

import numpy as np
import pytest

from almar.gmid import grid
from almar.gmid.build import build_tables
from almar.gmid.sweep import SweepError, deck, read_raw, run

FAKE = textwrap.dedent("""\
    #!{python}
    import pathlib, struct, sys
    mode = {mode!r}
    folder = pathlib.Path.cwd()
    vgs = [round(index * {step}, 4) for index in range({points})]
    names = ["v(v-sweep)"] + {names!r}
    for vsb in {vsb!r}:
        for vds in {vds!r}:
            if mode == "missing" and (vsb, vds) == ({vsb!r}[-1], {vds!r}[-1]):
                continue
            rows = vgs[:-1] if mode == "short" and (vsb, vds) == (0.0, 0.1) else vgs
            header = ["Title: fake", "Plotname: DC transfer characteristic", "Flags: real",
                      "No. Variables: %d" % len(names), "No. Points: %d" % len(rows), "Variables:"]
            header += ["\\t%d\\t%s\\tvoltage" % (index, name) for index, name in enumerate(names)]
            body = b"".join(struct.pack("<%dd" % len(names), gate, *([1e-6] * (len(names) - 1))) for gate in rows)
            if mode == "truncated" and (vsb, vds) == (0.0, 0.1):
                body = body[:-8]
            name = "sweep_%g_%g.raw" % (vsb, vds)
            (folder / name).write_bytes(("\\n".join(header) + "\\nBinary:\\n").encode() + body)
    if mode == "crash":
        sys.exit(1)
    if mode == "error":
        print("Error: unknown subckt")
    if mode != "cut":
        print("almar sweep complete")
""")


def fake_ngspice(folder, mode, device="nfet_g5v0d10v5"):
    from almar.gmid.sweep import vectors

    names = [name for index in range(len(grid.sweep_devices())) for name in vectors(device, index)]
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
    lines = text.splitlines()
    assert text.count(".lib ") == 1 and "reset" not in text
    devices = [line for line in lines if line.startswith("xm")]
    assert len(devices) == len(grid.WIDTHS_UM) * len(grid.LENGTHS_UM)
    assert "xm0 d g 0 b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1" in lines
    assert f"xm{len(devices) - 1} d g 0 b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=8 nf=1" in lines
    assert "set num_threads=1" in text and f"set rndseed={grid.SEED}" in text
    assert "set filetype=binary" in text
    assert "dc vg 0 3.65 0.025" in text
    assert "foreach vsb 0 0.3 0.6 0.9 1.2" in text
    assert "foreach vds 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.575 0.65 0.8 0.9 1 1.2 1.4 1.65 1.9 2.2 2.6 3 3.63" in text
    assert "alter vb dc = -$vsb" in text and "alter vd dc = $vds" in text
    assert "    write sweep_{$vsb}_{$vds}.raw" in lines
    assert "[id]" in text and "[isub]" in text


def test_pmos_deck_sweeps_negative_voltages(kit):
    text = deck("pfet_g5v0d10v5", "tt", 27)
    assert "dc vg 0 -3.65 -0.025" in text
    assert "alter vb dc = $vsb" in text and "alter vd dc = -$vds" in text


def test_complete_run_writes_a_table_and_deletes_the_sweeps(kit, tmp_path):
    path = run("nfet_g5v0d10v5", "tt", 27, build=tmp_path / "tables", ngspice=fake_ngspice(tmp_path, "good"))
    assert path.is_file()
    with np.load(path) as archive:
        assert archive["id"].shape == (len(grid.WIDTHS_UM), len(grid.LENGTHS_UM), len(grid.VSB), len(grid.VDS),
                                       grid.VGS_POINTS)
        assert archive["id"].dtype == np.float32
        assert archive["isub"][0, 0, 0, 0, 0] == pytest.approx(1e-6 / grid.WIDTHS_UM[0])
    assert not list((tmp_path / "tables").rglob("*.raw"))
    assert (tmp_path / "tables" / "runs" / "nfet_g5v0d10v5_tt_27" / "sweep.sp").is_file()


@pytest.mark.parametrize("mode,message", [
    ("crash", "ngspice exited with 1"),
    ("cut", "stopped before the end of the sweep"),
    ("error", "ngspice reported 'Error: unknown subckt'"),
    ("missing", "sweep_1.2_3.63.raw was not written"),
    ("short", "146 points, expected 147"),
    ("truncated", "bytes of data, expected"),
])
def test_failed_or_partial_run_writes_no_table(kit, tmp_path, mode, message):
    build = tmp_path / "tables"
    good = run("nfet_g5v0d10v5", "tt", 27, build=build, ngspice=fake_ngspice(tmp_path, "good"))
    with pytest.raises(SweepError, match=re.escape(message)):
        run("nfet_g5v0d10v5", "tt", 27, build=build, ngspice=fake_ngspice(tmp_path, mode))
    assert not good.exists()
    assert not list(build.rglob("*.npz")) and not list(build.rglob("*.partial"))


def raw_file(path, header_lines, body):
    path.write_bytes(("\n".join(header_lines) + "\nBinary:\n").encode() + body)
    return path


HEADER = ["Title: t", "Flags: real", "No. Variables: 2", "No. Points: 2", "Variables:",
          "\t0\tv(v-sweep)\tvoltage", "\t1\ti(@m.xm0.mx[id])\tcurrent"]


def test_raw_reader_unwraps_the_names(tmp_path):
    names, data = read_raw(raw_file(tmp_path / "a.raw", HEADER, struct.pack("<4d", 0.0, 1.0, 0.025, 2.0)))
    assert names == ["v-sweep", "@m.xm0.mx[id]"]
    assert data.tolist() == [[0.0, 1.0], [0.025, 2.0]]


@pytest.mark.parametrize("header,message", [
    ([line.replace("real", "complex") for line in HEADER], "flags 'complex', expected real"),
    ([line for line in HEADER if not line.startswith("No. Points")], "no variable or point count"),
    ([line.replace("No. Variables: 2", "No. Variables: 3") for line in HEADER], "2 variables listed, header says 3"),
    (HEADER[:-1] + ["garbled line"], "unreadable variable line"),
])
def test_raw_reader_refuses_a_garbled_header(tmp_path, header, message):
    with pytest.raises(SweepError, match=re.escape(message)):
        read_raw(raw_file(tmp_path / "a.raw", header, struct.pack("<4d", 0.0, 1.0, 0.025, 2.0)))


def test_raw_reader_refuses_a_file_without_data(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("\n".join(HEADER) + "\n")
    with pytest.raises(SweepError, match="no binary section"):
        read_raw(path)
    with pytest.raises(SweepError, match="was not written"):
        read_raw(tmp_path / "absent.raw")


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
