import csv
import json
from decimal import Decimal
from pathlib import Path

import pytest

from almar import relations, spice
from almar.blocks import amplifier, amplifier_schematic
from almar.blocks.amplifier import (GCN_LENGTHS, GROUPS, Sizing, SizingError, Tables, checks_at, signoff_corners,
                                    table_points)
from almar.gmid.lookup import TableError
from almar.relations import HEADROOM_MARGIN_V, RelationError
from almar.spread import common_mode_spread

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "amplifier.limits.toml"
DESIGN = ROOT / "design" / "amplifier.json"
MONTE_CARLO = ROOT / "doc" / "montecarlo.csv"
SIGNOFF = [corner.name for corner in signoff_corners(LIMITS)]


@pytest.fixture(scope="module")
def sizing():
    return amplifier.size(root=TABLES, limits=LIMITS)


@pytest.fixture(scope="module")
def tables():
    return Tables(TABLES)


def check_of(found, relation):
    matching = [check for check in found if check.relation == relation]
    assert len(matching) == 1, f"{len(matching)} checks of {relation}"
    return matching[0]


def corner_of(name):
    return next(corner for corner in signoff_corners(LIMITS) if corner.name == name)


def with_diode(sizes, w, l):
    return dict(sizes, MB8={"w": w, "l": l, "fingers": 1, "current_a": amplifier.IB, "group": "gcn diode"})


@pytest.mark.parametrize("corner", ["ss_hot_low", "fs_hot_high"])
def test_replica_reference_holds_mb2_beside_m3(sizing, corner):
    settings, nodes, points, found = sizing.results[corner]
    vsd_replica = settings.vdd - nodes["rd"]
    vsd_copy = settings.vdd - nodes["f1"]
    assert vsd_replica >= points["MB2"].vdsat + HEADROOM_MARGIN_V
    assert abs(vsd_replica - vsd_copy) <= 0.050
    assert check_of(found, "headroom MB2").met
    assert check_of(found, "replica tracking MB2-M3").met


@pytest.mark.parametrize("corner", SIGNOFF)
def test_cascode_headroom_at_signoff(sizing, corner):
    settings, nodes, points, found = sizing.results[corner]
    assert nodes["n1"] >= points["M9"].vdsat + HEADROOM_MARGIN_V
    assert settings.vdd - nodes["f1"] >= points["M3"].vdsat + HEADROOM_MARGIN_V
    for device in ("M9", "M3"):
        assert check_of(found, f"headroom {device}").met


def test_signoff_covers_the_gcn_diode_extremes():
    assert {"ff_cold_high", "sf_cold_low"} <= set(SIGNOFF)


def test_copy_fault_keeps_25_mv_everywhere(sizing):
    assert len(sizing.results) == 20
    for name, (_, _, points, found) in sizing.results.items():
        assert points["M15"].gm_id <= 1 / (3 * 0.025), name
        assert check_of(found, "copy-ratio fault").met, name


def test_sizing_meets_every_relation(sizing):
    assert sizing.require() is None


@pytest.mark.parametrize("corner", SIGNOFF)
def test_short_gcp_resistor_starves_m3(sizing, tables, corner):
    resistors = dict(sizing.resistors, RP={"model": amplifier.HIGH_PO, "l": 29.0, "segments": 1})
    settings = corner_of(corner)
    nodes, points, found = checks_at(tables, settings, sizing.sizes, resistors, sizing.capacitors)
    failing = check_of(found, "headroom M3")
    assert failing.margin < 0

    with pytest.raises(RelationError) as error:
        failing.require()
    assert error.value.relation == "headroom M3" and error.value.corner == corner
    assert "headroom M3" in str(error.value) and corner in str(error.value) and "margin -" in str(error.value)

    broken = Sizing(sizing.sizes, resistors, sizing.capacitors, {corner: (settings, nodes, points, found)}, [corner])
    with pytest.raises(RelationError, match=f"relation headroom M3 fails at {corner}: margin -"):
        broken.require()


@pytest.mark.parametrize("corner", SIGNOFF)
def test_a_far_too_short_gcp_resistor_names_m3_rather_than_a_table_axis(sizing, tables, corner):
    resistors = dict(sizing.resistors, RP={"model": amplifier.HIGH_PO, "l": 14.0, "segments": 1})
    with pytest.raises(RelationError, match=f"relation headroom M3 fails at {corner}: margin -"):
        checks_at(tables, corner_of(corner), sizing.sizes, resistors, sizing.capacitors)


def test_a_far_too_strong_gcn_diode_names_m9_rather_than_a_table_axis(sizing, tables):
    sizes = with_diode(sizing.sizes, 5.0, 1.0)
    for corner in signoff_corners(LIMITS):
        with pytest.raises(RelationError, match=f"relation headroom M9 fails at {corner.name}: margin -"):
            checks_at(tables, corner, sizes, sizing.resistors, sizing.capacitors)


def test_strong_gcn_diode_leaves_m9_short(sizing, tables):
    sizes = with_diode(sizing.sizes, 5.0, 2.0)
    short = []
    for corner in signoff_corners(LIMITS):
        try:
            _, _, found = checks_at(tables, corner, sizes, sizing.resistors, sizing.capacitors)
        except RelationError as error:
            assert error.relation == "headroom M9" and error.margin < 0
            short.append(error)
            continue
        short += [check for check in found if check.relation == "headroom M9" and not check.met]
    assert short


def test_gcn_diode_beats_its_neighbours(sizing, tables, monkeypatch):
    chosen = sizing.sizes["MB8"]
    index = GCN_LENGTHS.index(chosen["l"])
    lengths = GCN_LENGTHS[index - 1:index + 2]
    everywhere = table_points() + signoff_corners(LIMITS)

    least = {}
    for length in lengths:
        found = [amplifier.sink_stack(tables, corner, with_diode(sizing.sizes, chosen["w"], length))
                 for corner in everywhere]
        least[length] = (min(m9.margin for m9, _ in found), min(m7.margin for _, m7 in found))
    assert least[chosen["l"]][1] >= 0
    for length in (lengths[0], lengths[2]):
        m9, m7 = least[length]
        assert m7 < 0 or m9 <= least[chosen["l"]][0], length

    # search in both orders
    monkeypatch.setattr(amplifier, "GCN_FINGERS", (chosen["w"],))
    for order in (lengths, lengths[::-1]):
        monkeypatch.setattr(amplifier, "GCN_LENGTHS", order)
        assert amplifier.choose_gcn_diode(tables, everywhere, sizing.sizes) == chosen


def test_record_layout(sizing):
    record = sizing.record()
    assert next(iter(record)) == "generator" and "make sizing" in record["generator"]
    assert list(record["estimate"]) == SIGNOFF == sizing.signoff

    places = {"estimate": 3, "margins": 3, "loop": 2, "faults": 1}
    for section, most in places.items():
        for corner, values in record[section].items():
            for key, value in values.items():
                assert Decimal(repr(value)).as_tuple().exponent >= -most, (section, corner, key, value)


def test_record_is_reproducible(sizing, tmp_path):
    first = amplifier.write(sizing.record(), tmp_path / "first.json")
    second = amplifier.write(sizing.record(), tmp_path / "second.json")
    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes() == DESIGN.read_bytes()


def test_mirror_ratios_are_whole(sizing):
    for group in GROUPS:
        ratios = set()
        for name, units in group.members.items():
            fingers = sizing.sizes[name]["fingers"]
            assert fingers % units == 0, (group.name, name)
            ratios.add(fingers // units)
        assert len(ratios) == 1, group.name
    fingers = {name: sizing.sizes[name]["fingers"] for name in ("MB", "MT", "MB1", "MTC", "MB6")}
    assert fingers["MT"] == 4 * fingers["MB"] and fingers["MB6"] == fingers["MB"]
    assert fingers["MB1"] == fingers["MTC"] == 2 * fingers["MB"]


def test_fault_predictions(sizing):
    effects = sizing.fault_effects()
    assert list(effects) == SIGNOFF
    for name, figures in effects.items():
        gm_id = sizing.results[name][2]["M15"].gm_id
        assert figures["sink_ratio_three_mv"] == pytest.approx(1e3 / (3 * gm_id), rel=1e-9)
        assert figures["sink_ratio_three_mv"] >= 25.0, name
    assert min(figures["rz_short_pm_deg"] for figures in effects.values()) < 55.0
    assert min(figures["cc1_quarter_pm_deg"] for figures in effects.values()) < 55.0


def test_spread_is_printed_and_recorded_at_each_corner(sizing):
    record = sizing.record()["cm_error_spread_mv"]
    assert list(record) == SIGNOFF
    text = amplifier.report(sizing)
    for name, value in sizing.spreads().items():
        assert record[name] == pytest.approx(1e3 * value, abs=0.005)
        assert f"{name}: output common-mode error spread {1e3 * value:.2f} mV" in text


def test_spread_lies_within_15_percent_of_the_monte_carlo_sigma(sizing):
    rows = [row for row in csv.DictReader(line for line in MONTE_CARLO.read_text().splitlines()
                                          if not line.startswith("#"))
            if row["corner"] == "tt" and row["figure"] == "vocm_error_mv"]
    assert rows, f"{MONTE_CARLO} holds no output common-mode error at tt"
    samples, sigma = int(rows[0]["samples"]), float(rows[0]["sigma"])
    assert samples >= 500
    assert abs(1e3 * sizing.spread("tt") / sigma - 1) <= 0.15


def test_spread_relation_against_the_gate_source_study(sizing, tmp_path):
    netlist = spice.write(amplifier_schematic.amplifier(json.loads(DESIGN.read_text())), tmp_path / "amplifier.spice")
    studied = common_mode_spread(("tt",), DESIGN, LIMITS, netlist, folder=tmp_path / "spread")[0]["tt"]
    points = sizing.results["tt"][2]
    relation = relations.cm_error_sensitivities({name: points[name].gm_id for name in relations.SPREAD_DEVICES})
    for entry in studied.contributions:
        if entry.device in relation:
            assert relation[entry.device] == pytest.approx(abs(entry.sensitivity), rel=0.10), entry.device
        else:
            assert studied.share(entry) < 0.001, entry.device
    assert 1e3 * sizing.spread("tt") == pytest.approx(studied.total_mv, rel=0.05)


def test_missing_or_garbled_limits(tmp_path):
    with pytest.raises(SizingError, match="cannot read the corners"):
        signoff_corners(tmp_path / "absent.toml")

    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(SizingError, match=r"no \[\[corner\]\]"):
        signoff_corners(empty)

    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(SizingError, match="cannot read the corners"):
        signoff_corners(garbled)

    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(SizingError, match="corner tt has no vdd"):
        signoff_corners(partial)


def test_missing_tables(tmp_path):
    with pytest.raises(TableError, match=r"nfet_g5v0d10v5/tt_27\.npz: no such table"):
        Tables(tmp_path).get("n", "tt", 27)
    with pytest.raises(TableError, match="no such table"):
        amplifier.size(root=tmp_path, limits=LIMITS)
