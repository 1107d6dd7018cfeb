import copy
import csv
import math
import re
import shutil
from pathlib import Path

import pytest

from almar import mismatch
from almar.blocks.amplifier_schematic import NMOS, load_design
from almar.devices import DescriptionError
from almar.ngspice import kit_folder

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "amplifier.json"
MEASURED = ROOT / "doc" / "montecarlo.csv"
NMOS_CONSTANT = f"sw_mm_vth0_{NMOS}"
NMOS_TERM = f"{NMOS_CONSTANT}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"

# measured over hand; a factor of 2 either way falls outside
BAND = (0.75, 1.33)


def measured_sigma(path=MEASURED):
    if not path.is_file():
        pytest.fail(f"no measured offset sigma: {path} does not exist; run make montecarlo")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if row.get("corner") == "tt" and row.get("figure") == "offset_mv"]
    if not rows:
        pytest.fail(f"{path} has no row of corner tt and figure offset_mv")

    # a figure that several rows judge is written once for each of them, with one spread
    if len({(row.get("samples"), row.get("sigma")) for row in rows}) != 1:
        pytest.fail(f"{path}: the {len(rows)} rows of tt offset_mv disagree on samples or sigma")
    try:
        sigma = float(rows[0]["sigma"])
    except (TypeError, ValueError):
        pytest.fail(f"{path}: the sigma of tt offset_mv is {rows[0].get('sigma')!r}, not a number")
    if not sigma > 0:
        pytest.fail(f"{path}: the sigma of tt offset_mv is {sigma:g}")
    return path, rows[0].get("samples"), sigma


def kit_copy(root, edits=None):
    kit = root / "libs.tech"
    for name in (mismatch.LIBRARY, mismatch.CONSTANTS, mismatch.FETS):
        source, target = kit_folder() / "combined" / name, kit / "combined" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    for name, edit in (edits or {}).items():
        path = kit / "combined" / name
        before = path.read_text()
        after = edit(before)
        assert after != before, f"the edit of {name} changed nothing, so the kit it leaves is the real one"
        path.write_text(after)
    return kit


def test_total_against_measured():
    offset = mismatch.offset_sigma(load_design(DESIGN))
    path, samples, measured = measured_sigma()
    ratio = measured / offset.total_mv
    for line in offset.lines():
        print(line)
    print(f"measured {measured:.3f} mV over {samples} samples from {path}, {ratio:.3f} times the hand total")
    assert BAND[0] <= ratio <= BAND[1], (
        f"measured offset sigma {measured:.3f} mV is {ratio:.2f} times the hand total {offset.total_mv:.3f} mV, "
        f"outside {BAND[0]} to {BAND[1]}")


def test_pair_term_against_pelgrom():
    design = load_design(DESIGN)
    text = (kit_folder() / "combined" / mismatch.CONSTANTS).read_text()
    found = re.findall(rf"^\+\s*{NMOS_CONSTANT}\s*=\s*([^\s;]+)", text, re.MULTILINE)
    assert len(found) == 1, f"the kit sets {NMOS_CONSTANT} {len(found)} times"
    a_vt_mv_um = 1e3 * float(found[0])
    size = design["devices"]["M1"]
    hand = math.sqrt(2) * a_vt_mv_um / math.sqrt(size["w"] * size["fingers"] * size["l"])

    pair = mismatch.offset_sigma(design).term("input pair")
    print(f"input pair: {pair.sigma_mv:.4f} mV, Pelgrom {hand:.4f} mV from A_VT {a_vt_mv_um:g} mV um")
    assert pair.model == NMOS
    assert pair.sigma_mv == pytest.approx(hand, rel=1e-9)


def test_kit_varies_threshold_alone():
    thresholds = mismatch.kit_mismatch()
    assert set(thresholds) == set(mismatch.MODELS.values())
    for threshold in thresholds.values():
        assert threshold.a_vt_mv_um > 0, f"{threshold.parameter} gives no threshold mismatch"


def once(old, new, start=None, end=None):
    def edit(text):
        first = text.index(start) if start else 0
        last = text.index(end, first) if end else len(text)
        part = text[first:last]
        assert part.count(old) == 1, f"{old} is not in the kit once"
        return text[:first] + part.replace(old, new) + text[last:]

    return edit


def tt_mm(old, new):
    return {mismatch.LIBRARY: once(old, new, ".lib tt_mm\n", ".endl tt_mm")}


def nmos_delvto(term, after=""):
    # the switched term closes the NMOS delvto expression and its line
    return {mismatch.FETS: once(NMOS_TERM + "}", term + "}" + after)}


@pytest.mark.parametrize("edits", [
    tt_mm(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0"),
    tt_mm(".param mismatch_factor=1", ".param mismatch_factor=0"),
    tt_mm(".param mismatch_factor=1", ".param mismatch_factor=-1"),
], ids=["switch_off", "factor_zero", "factor_negative"])
def test_section_that_draws_no_mismatch_fails(tmp_path, edits):
    kit = kit_copy(tmp_path, edits)
    with pytest.raises(mismatch.MismatchError, match="section tt_mm sets MC_MM_SWITCH times mismatch_factor"):
        mismatch.kit_mismatch(kit)


def test_section_with_half_the_mismatch_halves_a_vt(tmp_path):
    kit = kit_copy(tmp_path, tt_mm(".param mismatch_factor=1", ".param mismatch_factor=0.5"))
    half, full = mismatch.kit_mismatch(kit)[NMOS], mismatch.kit_mismatch()[NMOS]
    assert half.factor == 0.5
    assert half.a_vt_mv_um == pytest.approx(full.a_vt_mv_um / 2, rel=1e-12)


@pytest.mark.parametrize("draw, says", [
    ("AGAUSS(0.1,1.0,1)", "not one of mean 0"),
    ("AGAUSS(-0.1,1.0,1)", "not one of mean 0"),
    ("AGAUSS(0,1.0)", "not one of mean 0"),
    ("AGAUSS(O,1.0,1)", "= O is not a number"),
], ids=["mean_above", "mean_below", "two_arguments", "garbled"])
def test_draw_off_zero_mean_fails(tmp_path, draw, says):
    kit = kit_copy(tmp_path, nmos_delvto(NMOS_TERM.replace("AGAUSS(0,1.0,1)", draw)))
    with pytest.raises(mismatch.MismatchError, match=says):
        mismatch.kit_mismatch(kit)


@pytest.mark.parametrize("term, after", [
    (f"{NMOS_TERM}+{NMOS_TERM}", ""),
    (NMOS_TERM, "\n+ mulvsat = 1 + 0.01 * MC_MM_SWITCH"),
], ids=["term_twice", "unread_expression"])
def test_model_naming_the_switch_twice_fails(tmp_path, term, after):
    kit = kit_copy(tmp_path, nmos_delvto(term, after))
    with pytest.raises(mismatch.MismatchError, match=f"{NMOS} names MC_MM_SWITCH 2 times"):
        mismatch.kit_mismatch(kit)


def test_kit_without_parameter_fails(tmp_path):
    def remove(text):
        return re.sub(rf"^\+\s*{NMOS_CONSTANT}\s*=.*\n", "", text, flags=re.MULTILINE)

    kit = kit_copy(tmp_path, {mismatch.CONSTANTS: remove})
    with pytest.raises(mismatch.MismatchError, match=f"no parameter {NMOS_CONSTANT}"):
        mismatch.offset_sigma(load_design(DESIGN), kit=kit)


def test_garbled_parameter_fails(tmp_path):
    def garble(text):
        return re.sub(rf"^(\+\s*{NMOS_CONSTANT}\s*=\s*)\S+", r"\g<1>8.2OOe-03", text, flags=re.MULTILINE)

    kit = kit_copy(tmp_path, {mismatch.CONSTANTS: garble})
    with pytest.raises(mismatch.MismatchError, match=f"{NMOS_CONSTANT} = 8.2OOe-03 is not a number"):
        mismatch.offset_sigma(load_design(DESIGN), kit=kit)


def test_current_factor_term_fails(tmp_path):
    def vary_mobility(text):
        return text.replace(f"* + mulu0  = sw_u0_{NMOS}",
                            "+ mulu0 = {1+0.01*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", 1)

    kit = kit_copy(tmp_path, {mismatch.FETS: vary_mobility})
    with pytest.raises(mismatch.MismatchError, match="varies mulu0 under MC_MM_SWITCH"):
        mismatch.offset_sigma(load_design(DESIGN), kit=kit)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match=re.escape(str(tmp_path / "nokit"))):
        mismatch.offset_sigma(load_design(DESIGN), kit=tmp_path / "nokit" / "libs.tech")


def test_design_without_m1_fails():
    design = copy.deepcopy(load_design(DESIGN))
    del design["devices"]["M1"]
    with pytest.raises(DescriptionError, match=r"no entry for M1\b"):
        mismatch.offset_sigma(design)


def test_missing_measurement_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make montecarlo"):
        measured_sigma(tmp_path / "montecarlo.csv")


def test_garbled_measurement_fails(tmp_path):
    path = tmp_path / "montecarlo.csv"
    path.write_text("corner,figure,samples,mean,sigma\ntt,offset_mv,500,0.02,two\n")
    with pytest.raises(pytest.fail.Exception, match="not a number"):
        measured_sigma(path)
