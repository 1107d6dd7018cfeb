import math

import pytest

from almar import relations
from almar.relations import Check, RelationError


def test_balance_currents():
    currents = relations.balance_currents(30e-6)
    assert currents == pytest.approx({"M18": 30e-6 / 3, "M19": 2 * 30e-6 / 3, "M21": 30e-6, "M20": 30e-6,
                                      "M9": 2 * 30e-6, "M10": 2 * 30e-6}, rel=1e-12)
    assert currents["M19"] == pytest.approx(20e-6, rel=1e-12)


def test_first_stage_resistance():
    # sink side 100 uS * 500 k * 2 M = 1e8, source side 200 uS * 1 M * (3 M || 1.5 M) = 2e8
    r_o1 = relations.first_stage_resistance(gm7=100e-6, ro7=500e3, ro9=2e6, gm5=200e-6, ro5=1e6, ro3=3e6, ro1=1.5e6)
    assert r_o1 == pytest.approx(1e8 * 2e8 / (1e8 + 2e8), rel=1e-9)


def test_dc_gain():
    # 300 uS * 100 M * 1 mS * (100 k || 100 k || 50 k = 25 k)
    gain = relations.dc_gain(gm1=300e-6, r_o1=100e6, gm11=1e-3, ro11=100e3, ro13=100e3, rs=50e3)
    assert gain == pytest.approx(300e-6 * 100e6 * 1e-3 * 25e3, rel=1e-9)


def test_unity_gain_frequency():
    assert relations.unity_gain_frequency(gm1=300e-6, cc=2e-12) == pytest.approx(1.5e8, rel=1e-12)


def test_nulling_zero_on_both_sides():
    # 1/gm11 = 1 k, so R_z = 3 k leaves 2 k and R_z = 500 leaves -500
    assert relations.nulling_zero(cc=2e-12, rz=3e3, gm11=1e-3) == pytest.approx(1 / (2e-12 * 2e3), rel=1e-9)
    assert relations.nulling_zero(cc=2e-12, rz=500.0, gm11=1e-3) == pytest.approx(-1 / (2e-12 * 500), rel=1e-9)
    assert relations.nulling_zero(cc=2e-12, rz=1e3, gm11=1e-3) == math.inf


def test_output_pole():
    pole = relations.output_pole(gm11=1.5e-3, cl=2e-12, cs=0.8e-12, cgd11=0.2e-12)
    assert pole == pytest.approx(1.5e-3 / 3e-12, rel=1e-12)


def test_nulling_resistor_cancels_the_output_pole():
    rz = relations.nulling_resistor(gm11=1.5e-3, cc=2e-12, cl=2e-12, cs=0.8e-12, cgd11=0.2e-12)
    assert rz == pytest.approx(1 / 1.5e-3 + 3e-12 / (1.5e-3 * 2e-12), rel=1e-12)
    pole = relations.output_pole(gm11=1.5e-3, cl=2e-12, cs=0.8e-12, cgd11=0.2e-12)
    assert relations.nulling_zero(cc=2e-12, rz=rz, gm11=1.5e-3) == pytest.approx(pole, rel=1e-9)


def test_phase_margin():
    assert relations.phase_margin(1e8) == pytest.approx(90.0)
    assert relations.phase_margin(1e8, poles=[1e8]) == pytest.approx(45.0)
    assert relations.phase_margin(1e8, poles=[1e8], zeros=[-1e8]) == pytest.approx(0.0, abs=1e-9)
    assert relations.phase_margin(1e8, poles=[1e8], zeros=[1e8]) == pytest.approx(90.0)
    assert relations.phase_margin(1e8, poles=[1e8], zeros=[math.inf]) == pytest.approx(45.0)


@pytest.mark.parametrize("zero", [0.0, math.nan], ids=["zero", "nan"])
def test_phase_margin_refuses_a_garbled_zero(zero):
    with pytest.raises(ValueError, match="must be finite and not zero"):
        relations.phase_margin(1e8, poles=[1e8], zeros=[zero])


def test_cm_crossover():
    assert relations.cm_crossover(gm15=50e-6, cc=2e-12) == pytest.approx(2 * 50e-6 / 2e-12, rel=1e-12)


def test_copy_ratio_shift():
    assert relations.copy_ratio_shift(3, 11.0) == pytest.approx((1 - 2 / 3) / 11, rel=1e-12)
    assert 1e3 * relations.copy_ratio_shift(3, 11.0) == pytest.approx(30.3, abs=0.05)
    assert relations.copy_ratio_shift(2, 11.0) == 0.0
    assert relations.copy_ratio_shift(4, 10.0) == pytest.approx(0.05, rel=1e-12)


LIMIT_CASES = [
    ("headroom", lambda vds: relations.headroom("ss_hot_low", "M9", vds, 0.200), 0.350, "headroom M9", "V"),
    ("saturation", lambda vds: relations.headroom("ss_hot_low", "M7", vds, 0.200,
                                                  margin=relations.SATURATION_MARGIN_V), 0.250, "headroom M7", "V"),
    ("replica_low", lambda vsd: relations.replica_tracking("ss_hot_low", 0.600, vsd), 0.650, "replica tracking", "V"),
    ("replica_high", lambda vsd: relations.replica_tracking("ss_hot_low", vsd, 0.600), 0.650, "replica tracking",
     "V"),
]


@pytest.mark.parametrize("build,edge,relation,unit", [case[1:] for case in LIMIT_CASES],
                         ids=[case[0] for case in LIMIT_CASES])
def test_voltage_limits(build, edge, relation, unit):
    inside, outside = (edge + 0.001, edge - 0.001) if relation.startswith("headroom") else (edge - 0.001, edge + 0.001)
    assert build(inside).margin == pytest.approx(0.001, rel=1e-6)
    assert build(inside).require().met
    check = build(outside)
    assert check.margin == pytest.approx(-0.001, rel=1e-6)
    with pytest.raises(RelationError, match=rf"^relation {relation}.* fails at ss_hot_low: margin -0\.001 {unit}"):
        check.require()


def test_cm_crossover_check():
    assert relations.cm_crossover_check("fs_hot_high", 0.499e8, 1e8).require().margin == pytest.approx(0.001e8)
    check = relations.cm_crossover_check("fs_hot_high", 0.501e8, 1e8)
    assert check.margin == pytest.approx(-0.001e8)
    with pytest.raises(RelationError, match=r"^relation common-mode crossover fails at fs_hot_high: margin -1e\+05 "
                                            r"rad/s"):
        check.require()


def test_copy_fault_check():
    # a third over gm/ID: 13.33 gives 25.006 mV and 13.34 gives 24.988 mV
    assert relations.copy_fault_check("ff_cold_high", 13.33).require().margin == pytest.approx(1 / 39.99 - 0.025)
    check = relations.copy_fault_check("ff_cold_high", 13.34)
    assert check.margin == pytest.approx(1 / 40.02 - 0.025)
    with pytest.raises(RelationError, match=r"^relation copy-ratio fault fails at ff_cold_high: margin -1\.2\d*e-05 V"):
        check.require()


def test_cm_crossover_at_its_limit_is_met():
    edge = relations.cm_crossover_check("fs_hot_high", 1.1e8, 2.2e8)
    assert edge.margin == 0.0
    assert edge.require() is edge
    check = relations.cm_crossover_check("fs_hot_high", math.nextafter(1.1e8, math.inf), 2.2e8)
    assert check.margin < 0
    with pytest.raises(RelationError, match="fails at"):
        check.require()


SPREAD_GM_ID = {"M15": 8.0, "M16": 8.0, "M17": 3.0, "M18": 3.0, "M19": 4.0, "M21": 4.0, "M20": 9.0, "M9": 9.0,
                "M10": 9.0, "M3": 4.0, "M4": 4.0, "MB2": 4.0, "MTC": 10.0, "MB1": 10.0, "MT": 10.0}


def test_cm_error_sensitivities_by_hand():
    found = relations.cm_error_sensitivities(SPREAD_GM_ID)
    assert set(found) == set(relations.SPREAD_DEVICES)
    expected = {"M15": 1, "M16": 1, "M17": 3 / 16, "M18": 3 / 16, "M19": 0.5, "M21": 0.5, "M20": 9 / 8,
                "M9": 9 / 16, "M10": 9 / 16, "MB2": 1.0, "M3": 0.5, "M4": 0.5, "MTC": 1.25, "MB1": 2.5, "MT": 1.25}
    assert found == pytest.approx(expected, rel=1e-12)


def test_mirror_references_take_their_copies_gm_id():
    # M20 and MB2 each feed two copies, so they take the mean and the sum of the copies' gm/ID
    found = relations.cm_error_sensitivities(dict(SPREAD_GM_ID, M9=6.0, M10=10.0, M20=1.0, M3=2.0, M4=6.0, MB2=1.0,
                                                  M21=5.0, M19=1.0, M18=2.0, M17=7.0))
    assert found["M20"] == pytest.approx(8 / 8) and found["MB2"] == pytest.approx(8 / 8)
    assert found["M19"] == found["M21"] == pytest.approx(5 / 8)
    assert found["M17"] == found["M18"] == pytest.approx(1 / 8)


def test_cm_error_spread_by_hand():
    sigma = {name: 1e-3 for name in relations.SPREAD_DEVICES}
    sensitivities = relations.cm_error_sensitivities(SPREAD_GM_ID)
    expected = 1e-3 * math.sqrt(sum(value ** 2 for value in sensitivities.values()))
    assert relations.cm_error_spread(SPREAD_GM_ID, sigma) == pytest.approx(expected, rel=1e-12)

    # the error pair alone counts one to one, whatever gm15 is
    only_pair = {name: (2e-3 if name in ("M15", "M16") else 1e-12) for name in relations.SPREAD_DEVICES}
    assert relations.cm_error_spread(dict(SPREAD_GM_ID, M15=3.0), only_pair) == pytest.approx(2e-3 * math.sqrt(2),
                                                                                            rel=1e-6)


def test_cm_error_spread_falls_with_gm15():
    sigma = {name: 1e-3 for name in relations.SPREAD_DEVICES}
    low = relations.cm_error_spread(dict(SPREAD_GM_ID, M15=6.0), sigma)
    high = relations.cm_error_spread(dict(SPREAD_GM_ID, M15=9.0), sigma)
    assert high < low


@pytest.mark.parametrize("table", ["gm_id", "sigma"])
def test_cm_error_spread_names_a_missing_device(table):
    gm_id = dict(SPREAD_GM_ID)
    sigma = {name: 1e-3 for name in relations.SPREAD_DEVICES}
    (gm_id if table == "gm_id" else sigma).pop("MB1")
    with pytest.raises(ValueError, match="MB1"):
        relations.cm_error_spread(gm_id, sigma)


@pytest.mark.parametrize("value", GARBLED_VALUES := [0.0, -1.0, math.nan, math.inf, True],
                         ids=["zero", "negative", "nan", "infinity", "bool"])
@pytest.mark.parametrize("table", ["gm_id", "sigma"])
def test_cm_error_spread_refuses_a_garbled_figure(table, value):
    gm_id = dict(SPREAD_GM_ID)
    sigma = {name: 1e-3 for name in relations.SPREAD_DEVICES}
    (gm_id if table == "gm_id" else sigma)["M20"] = value
    with pytest.raises(ValueError, match="M20"):
        relations.cm_error_spread(gm_id, sigma)


@pytest.mark.parametrize("margin, met", [(0.0, True), (-0.0, True), (-1e-15, False), (math.nan, False)],
                         ids=["zero", "minus_zero", "just_short", "nan"])
def test_bare_check_at_zero_margin(margin, met):
    assert Check("headroom M9", "tt", margin, "V").met is met


def test_relation_error_carries_its_fields():
    with pytest.raises(RelationError) as raised:
        Check("copy-ratio fault", "tt", -0.5, "V").require()
    assert (raised.value.relation, raised.value.corner, raised.value.margin) == ("copy-ratio fault", "tt", -0.5)


def test_worst_in_both_orders():
    slack = Check("headroom M9", "tt", 0.020, "V")
    short = Check("headroom M3", "tt", -0.010, "V")
    assert relations.worst([slack, short]) is short
    assert relations.worst([short, slack]) is short


def test_worst_of_equal_margins_is_the_first():
    first = Check("headroom M9", "tt", -0.010, "V")
    second = Check("headroom M3", "ss_hot_low", -0.010, "V")
    assert relations.worst([first, second]) is first
    assert relations.worst([second, first]) is second


def test_worst_takes_a_margin_that_could_not_be_worked_out():
    slack = Check("headroom M9", "tt", 0.020, "V")
    unknown = Check("headroom M3", "ss_hot_low", math.nan, "V")
    assert relations.worst([slack, unknown]) is unknown
    assert relations.worst([unknown, slack]) is unknown


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no checks"):
        relations.worst([])


NOMINAL_ARGUMENTS = {
    "unity_gain_frequency": {"gm1": 300e-6, "cc": 2e-12},
    "dc_gain": {"gm1": 300e-6, "r_o1": 100e6, "gm11": 1e-3, "ro11": 100e3, "ro13": 100e3, "rs": 50e3},
    "first_stage_resistance": {"gm7": 100e-6, "ro7": 500e3, "ro9": 2e6, "gm5": 200e-6, "ro5": 1e6, "ro3": 3e6,
                               "ro1": 1.5e6},
    "nulling_zero": {"cc": 2e-12, "rz": 3e3, "gm11": 1e-3},
    "output_pole": {"gm11": 1.5e-3, "cl": 2e-12, "cs": 0.8e-12, "cgd11": 0.2e-12},
    "nulling_resistor": {"gm11": 1.5e-3, "cc": 2e-12, "cl": 2e-12, "cs": 0.8e-12, "cgd11": 0.2e-12},
    "cm_crossover": {"gm15": 50e-6, "cc": 2e-12},
}
GARBLED = {"zero": 0.0, "negative": -1e-12, "nan": math.nan, "infinity": math.inf, "bool": True}
CAPACITANCES_AND_TRANSCONDUCTANCES = [(function, name) for function, arguments in NOMINAL_ARGUMENTS.items()
                                      for name in arguments if name.startswith(("gm", "c"))]


@pytest.mark.parametrize("function,name", CAPACITANCES_AND_TRANSCONDUCTANCES,
                         ids=[f"{function}-{name}" for function, name in CAPACITANCES_AND_TRANSCONDUCTANCES])
@pytest.mark.parametrize("value", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_fails(function, name, value):
    with pytest.raises(ValueError):
        getattr(relations, function)(**dict(NOMINAL_ARGUMENTS[function], **{name: value}))
