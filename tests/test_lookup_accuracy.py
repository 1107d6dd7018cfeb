import pytest

from almar.gmid import grid
from almar.gmid.accuracy import relative
from almar.gmid.lookup import GridError, lookup, open_table
from almar.gmid.reference import Bias, simulate

LENGTH_UM = 1.2
WIDTH_UM = 5.0
VDS = 1.65
LIMITS = {"id": 0.02, "gm": 0.02, "gds": 0.05, "gmb": 0.05, "cgg": 0.05}
SUBSTRATE_LIMIT = 0.10
HIGH_DRAIN_V = 2.5
GATE = {"nfet_g5v0d10v5": 1.0, "pfet_g5v0d10v5": 1.2}
CORNERS = [("tt", 27), ("ss", 125)]


def compare(folder, biases):
    misses = []
    for bias, reference in zip(biases, simulate(biases, folder)):
        table = open_table(grid.DEVICES[bias.device]["model"], bias.process, bias.temperature)
        point = lookup(table, bias.l, bias.vds, bias.vsb, w=bias.w, vgs=bias.vgs)
        limits = dict(LIMITS, isub=SUBSTRATE_LIMIT) if bias.vds >= HIGH_DRAIN_V else LIMITS
        for name, limit in limits.items():
            looked_up, simulated = getattr(point, name), getattr(reference, name)
            error = relative(looked_up, simulated)
            line = (f"{bias.device} W = {bias.w:g} um, L = {bias.l:g} um at {bias.process} {bias.temperature} C: "
                    f"{name} from the table {looked_up:.5e}, from ngspice {simulated:.5e}, {100 * error:+.2f} %")
            print(line)
            if abs(error) > limit:
                misses.append(line)
    return misses


@pytest.mark.parametrize("process,temperature", CORNERS)
def test_lookup_matches_ngspice_at_fixed_gate_voltage(tmp_path, process, temperature):
    biases = [Bias(device, process, temperature, WIDTH_UM, LENGTH_UM, gate, VDS, 0.0) for device, gate in GATE.items()]
    misses = compare(tmp_path, biases)
    assert not misses, "lookup disagrees with ngspice beyond its limit:\n" + "\n".join(misses)


def test_lookup_of_a_short_pmos_near_threshold(tmp_path):
    misses = compare(tmp_path, [Bias("pfet_g5v0d10v5", "ff", -40, WIDTH_UM, 0.55, 1.0, VDS, 0.0)])
    assert not misses, "lookup disagrees with ngspice beyond its limit:\n" + "\n".join(misses)


# the two worst gds of a probe of 2,085 off-grid points on the former grid of 16 drain voltages
FORMER_MISSES = [
    pytest.param(Bias("pfet_g5v0d10v5", "ss", 27, 2.0, 2.924, 1.997, 0.752, 0.641), id="saturation_edge"),
    pytest.param(Bias("pfet_g5v0d10v5", "sf", 27, 5.0, 5.731, 1.853, 0.875, 0.242), id="long_pmos"),
]

# a substrate current that log interpolation across L missed by up to 75 %, and gds at large overdrive
HIGH_DRAIN_POINTS = [
    pytest.param(Bias("pfet_g5v0d10v5", "sf", 27, 5.0, 2.31, 1.4076, 3.1112, 0.7201), id="sf_pmos_substrate"),
    pytest.param(Bias("pfet_g5v0d10v5", "ff", 27, 2.0, 0.56, 1.110, 3.016, 0.121), id="ff_short_pmos_substrate"),
    pytest.param(Bias("pfet_g5v0d10v5", "ss", 125, 5.0, 0.575, 1.143, 3.571, 0.595), id="ss_short_pmos_gds"),
    pytest.param(Bias("pfet_g5v0d10v5", "ss", 125, 5.0, 0.585, 1.143, 3.571, 0.595), id="ss_short_pmos_gds_off_grid"),
    pytest.param(Bias("pfet_g5v0d10v5", "sf", 27, 5.0, 2.885, 2.4244, 1.3902, 0.4371), id="sf_pmos_overdrive"),
    pytest.param(Bias("pfet_g5v0d10v5", "tt", 27, 2.0, 3.31, 2.3315, 1.3137, 0.73), id="tt_pmos_overdrive"),
    pytest.param(Bias("pfet_g5v0d10v5", "fs", 27, 5.0, 6.47, 2.2535, 1.9011, 0.6542), id="fs_pmos_overdrive"),
    pytest.param(Bias("pfet_g5v0d10v5", "sf", 125, 5.0, 4.52, 2.4057, 2.0634, 0.767), id="sf_hot_pmos_overdrive"),
    pytest.param(Bias("nfet_g5v0d10v5", "fs", 27, 5.0, 6.955, 2.2561, 2.0686, 0.3502), id="fs_nmos_overdrive"),
]


# the kit's impact ionisation of a PMOS of 5 um fingers falls to zero just below 2 um at ss and just above at ff, and
# that of 2 um fingers at ff at 0.5 um, so the law is carried from the other lengths of the bin
SILENT_NEIGHBOURS = [
    pytest.param(Bias("pfet_g5v0d10v5", "ss", 27, 5.0, 1.95, 1.5, 3.1, 0.3), id="ss_pmos_below_2_um"),
    pytest.param(Bias("pfet_g5v0d10v5", "ff", 27, 5.0, 2.025, 1.5, 3.1, 0.3), id="ff_pmos_above_2_um"),
    pytest.param(Bias("pfet_g5v0d10v5", "ff", 27, 2.0, 0.51, 1.6329, 3.1984, 1.1868), id="ff_pmos_beside_0_5_um"),
]


@pytest.mark.parametrize("bias", FORMER_MISSES + HIGH_DRAIN_POINTS + SILENT_NEIGHBOURS)
def test_lookup_at_the_worst_points_of_the_probes(tmp_path, bias):
    misses = compare(tmp_path, [bias])
    assert not misses, "lookup disagrees with ngspice beyond its limit:\n" + "\n".join(misses)


DIODE = {"l": 1.0, "w": WIDTH_UM, "current": 10e-6}
DIODE_CORNERS = [("tt", "tt", 27), ("ff_cold_high", "ff", -40), ("sf_cold_low", "sf", -40)]
DIODE_LIMIT_V = 0.005


@pytest.mark.parametrize("name,process,temperature", DIODE_CORNERS)
def test_diode_headroom_figures_match_ngspice(tmp_path, name, process, temperature):
    from almar.gmid.headroom import diode_point

    table = open_table(grid.DEVICES["nfet_g5v0d10v5"]["model"], process, temperature)
    point = diode_point(table, DIODE["l"], DIODE["w"], DIODE["current"])
    reference, = simulate([Bias("nfet_g5v0d10v5", process, temperature, DIODE["w"], DIODE["l"], point.vgs, point.vgs,
                                0.0)], tmp_path)
    print(f"diode at {name}: V_GS from the table {point.vgs:.4f} V carries {reference.id * 1e6:.3f} uA in ngspice; "
          f"V_dsat from the table {point.vdsat:.4f} V, from ngspice {reference.vdsat:.4f} V")
    gate_error = (reference.id / DIODE["current"] - 1) / reference.gm_id
    assert abs(gate_error) <= DIODE_LIMIT_V, "lookup disagrees with ngspice on the diode's V_GS"
    assert abs(point.vdsat - reference.vdsat) <= DIODE_LIMIT_V, "lookup disagrees with ngspice on the diode's V_dsat"


@pytest.mark.parametrize("device", sorted(grid.DEVICES))
def test_every_table_serves_the_derived_keys(device):
    model = grid.DEVICES[device]["model"]
    for process, temperature in [(p, t) for p in grid.PROCESSES for t in grid.TEMPERATURES]:
        table = open_table(model, process, temperature)
        for width in grid.WIDTHS_UM:
            for length in (0.5, 1.0, 8.0):
                for drain in (0.3, 1.65, 3.63):
                    for body in (0.0, 1.2):
                        for ratio in (6.0, 12.0):
                            point = lookup(table, length, drain, body, w=width, gm_id=ratio)
                            assert point.gm_id == pytest.approx(ratio, rel=0.02)
                            again = lookup(table, length, drain, body, w=width, id_per_w=point.id / width)
                            assert again.vgs == pytest.approx(point.vgs, abs=2e-3)


@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_kit_sf_corner_is_fast_nmos_and_slow_pmos(temperature):
    # the kit's sf shifts V_th of nfet_g5v0d10v5 by -45 mV and of pfet_g5v0d10v5 by -80 mV, the reverse of its name
    def current(device, process, gate):
        table = open_table(grid.DEVICES[device]["model"], process, temperature)
        return lookup(table, 1.0, VDS, 0.0, w=WIDTH_UM, vgs=gate).id

    for device, gate in GATE.items():
        typical, slow_fast, fast_slow = (current(device, process, gate) for process in ("tt", "sf", "fs"))
        if device == "nfet_g5v0d10v5":
            assert slow_fast > typical > fast_slow
        else:
            assert fast_slow > typical > slow_fast


def test_weak_inversion_ceiling_at_125_c_is_refused():
    table = open_table(grid.DEVICES["nfet_g5v0d10v5"]["model"], "tt", 125)
    with pytest.raises(GridError, match=r"^gm/ID = 15 1/V is outside the table"):
        lookup(table, 1.0, 1.65, 0.0, w=WIDTH_UM, gm_id=15.0)
