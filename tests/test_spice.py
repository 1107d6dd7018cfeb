import re

import pytest

from almar import spice
from almar.blocks.amplifier_cells import input_pair
from almar.circuit import Cell
from almar.devices import DescriptionError, Mos
from almar.layout import layers
from almar.layout.reader import load, region

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

# The layout's strips of diffusion: an end strip is 150 nm to the contact, a 170 nm contact and 100 nm to
# the edge, 0.42 um; an inner strip is 150 + 170 + 150 nm, 0.47 um, and each of its two fingers takes half.
# Perimeters run all round a strip, gate edges included (BSIM4 perMod = 1, as Magic extracts).


def mos(fingers, w=4.0, **changes):
    values = dict(name="M1", model=NMOS, w=w, l=1.0, drain="d", gate="g", source="s", bulk="b", fingers=fingers)
    values.update(changes)
    return Mos(**values)


def lines_of(device):
    return spice.device_lines(device)


def test_one_finger_has_two_end_strips():
    # ad = as = 0.42 * 4 = 1.68 um2, pd = ps = 2 * (0.42 + 4) = 8.84 um
    assert lines_of(mos(1)) == [f"XM1 d g s b {NMOS} L=1 W=4 nf=1 ad=1.68 as=1.68 pd=8.84 ps=8.84"]


def test_two_fingers_share_the_drain_strip():
    # drain: half of 0.47 * 4 = 0.94 um2 and half of 2 * (0.47 + 4) = 4.47 um; source: an end strip
    expected = f"d g s b {NMOS} L=1 W=4 nf=1 ad=0.94 as=1.68 pd=4.47 ps=8.84"
    assert lines_of(mos(2)) == [f"XM1_f1 {expected}", f"XM1_f2 {expected}"]


def test_eight_fingers_take_end_strips_only_at_the_ends():
    outer = f"d g s b {NMOS} L=1 W=4 nf=1 ad=0.94 as=1.68 pd=4.47 ps=8.84"
    inner = f"d g s b {NMOS} L=1 W=4 nf=1 ad=0.94 as=0.94 pd=4.47 ps=4.47"
    assert lines_of(mos(8)) == ([f"XM1_f1 {outer}"] + [f"XM1_f{index} {inner}" for index in range(2, 8)]
                                + [f"XM1_f8 {outer}"])


def test_odd_finger_count_ends_on_a_drain_strip():
    # three fingers: strips s d s d, so the last finger's drain is the right end strip
    assert [line.split()[-4:] for line in lines_of(mos(3))] == [
        ["ad=0.94", "as=1.68", "pd=4.47", "ps=8.84"],
        ["ad=0.94", "as=0.94", "pd=4.47", "ps=4.47"],
        ["ad=1.68", "as=0.94", "pd=8.84", "ps=4.47"],
    ]


def test_finger_figures_keep_every_digit_of_the_grid():
    # W = 10.005 um: end 0.42 * 10.005 = 4.2021 um2 and 2 * 10.425 = 20.85 um;
    # inner 0.47 * 10.005 / 2 = 2.351175 um2 and 10.475 um
    assert lines_of(mos(2, w=10.005, model=PMOS))[0] == (
        f"XM1_f1 d g s b {PMOS} L=1 W=10.005 nf=1 ad=2.351175 as=4.2021 pd=10.475 ps=20.85")


def test_multiplier_stays_on_every_finger():
    assert lines_of(mos(2, multiplier=3)) == [
        f"XM1_f{index} d g s b {NMOS} L=1 W=4 nf=1 ad=0.94 as=1.68 pd=4.47 ps=8.84 m=3" for index in (1, 2)]


def test_finger_name_that_another_device_holds_is_refused():
    with pytest.raises(DescriptionError, match=r"Cell pair: field devices: Mos M1_f2 and finger M1_f2 of Mos M1 "
                                               r"are both written as XM1_f2"):
        Cell("pair", ("d", "g", "s", "b"), [mos(2), mos(1, name="M1_f2")])


def test_finger_name_that_differs_only_in_case_is_refused():
    with pytest.raises(DescriptionError, match="field devices: Mos m1_F1 and finger M1_f1 of Mos M1 "
                                               "are written as Xm1_F1 and XM1_f1, one name in SPICE"):
        Cell("pair", ("d", "g", "s", "b"), [mos(2), mos(1, name="m1_F1")])


def test_netlist_rechecks_a_cell_changed_after_it_was_made():
    cell = Cell("pair", ("d", "g", "s", "b"), [mos(2)])
    cell.devices.append(mos(1, name="M1_f1"))
    with pytest.raises(DescriptionError, match="are both written as XM1_f1"):
        spice.netlist(cell)


def test_input_pair_writes_one_line_a_finger():
    lines = spice.netlist(input_pair()).splitlines()
    kit = [line for line in lines if line.startswith("X")]
    assert len(kit) == 2 * 8 + 4
    names = [line.split()[0] for line in kit]
    assert len({name.lower() for name in names}) == len(names)
    assert all(re.fullmatch(r"X[A-Za-z_][A-Za-z0-9_]*", name) for name in names)
    assert all(" nf=1 " in line and " W=5 " in line for line in kit)
    assert not any("nf=8" in line or "W=40" in line for line in lines)


def test_finger_figures_add_up_to_the_drawn_diffusion(pair_gds):
    """Every strip of source and drain diffusion in the GDS is shared out among the fingers, whole."""
    layout, top = load(pair_gds)
    strips = region(layout, top, layers.DIFF) - region(layout, top, layers.POLY)
    unit = layout.dbu
    drawn_area = strips.area() * unit * unit
    drawn_perimeter = strips.perimeter() * unit
    figures = [dict(part.split("=") for part in line.split() if part[:3] in ("ad=", "as=", "pd=", "ps="))
               for line in spice.netlist(input_pair()).splitlines() if line.startswith("X")]
    area = sum(float(each["ad"]) + float(each["as"]) for each in figures)
    perimeter = sum(float(each["pd"]) + float(each["ps"]) for each in figures)
    assert area == pytest.approx(drawn_area, abs=1e-6)
    assert perimeter == pytest.approx(drawn_perimeter, abs=1e-6)
