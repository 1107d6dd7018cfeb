Design review
=============

The findings below come from reading the plan and from hand calculation, before any design work. Each finding below gives the failing case, its severity, the fix in the plan or the reason for none, and the test or run that covers it. A finding whose test does not exist yet is listed in ``signoff/pending`` as ``almar:review:<ID>``.

High severity means that a row of the specification or a planted fault could pass while the design is wrong, or that CI could not finish. Medium means that a figure would be wrong or a step would fail loudly. Low means that the finding did not hold.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Shorting one nulling resistor moves the differential margin from about 84 to 63 deg at tt, because the differential loop gain is the mean of both halves. A design with more than about 74 deg passes the 55 deg row and the fault escapes.
     - High
     - ``rz_short`` shorts RZ1 and RZ2, and ``cc1_quarter`` quarters C_c in both halves. The one-sided variants are simulated once and their margins are recorded here.
     - ``[[fault]]`` entries ``rz_short`` and ``cc1_quarter``. Not built yet.
   * - R2
     - With M9 and M10 at three copies of M20 the output common mode moves by about 18 mV at -40 C, inside the 20 mV row, so the copy-ratio fault escapes.
     - High
     - M15 and M16 are held at gm/ID of at most 11 at the coldest corner, so the fault moves the output common mode by at least 30 mV. Sizing prints the predicted effect of every fault.
     - ``[[fault]] sink_ratio_three``, a unit test of the relation and the sizing printout. Not built yet.
   * - R3
     - Predictions read the sign-off report before sign-off has run, so on a clean clone the step fails or reads an old design.
     - High
     - Device predictions come from ALMAR's own operating-point runs before sign-off. The comparison of ω_u and margin runs after sign-off and fails on a missing report or figure.
     - ``make check`` on a clean clone and a test of the missing report. Not built yet.
   * - R4
     - A lookup keyed on gm/ID sees the same overdrive at every corner, so the headroom check misses the 60 mV that the gcn diode loses at sf_cold_low, and a wrong-corner lookup cannot be caught.
     - High
     - The lookup takes gm/ID, I_D/W or V_GS as its key. Sized devices are evaluated at each corner with the I_D/W key. The accuracy test compares at a fixed V_GS.
     - ``test_lookup_matches_ngspice_at_fixed_gate_voltage`` in ``tests/test_lookup_accuracy.py`` compares I_D and gm at V_GS = 1.0 V (PMOS V_SG = 1.2 V) at tt 27 C and ss 125 C within 2 %. ``[[fault]] wrong_corner_lookup`` fails it, because the NMOS current at ss 125 C is 27 % above that at tt 27 C. ``test_diode_headroom_figures_match_ngspice`` holds a diode at 10 uA to ngspice within 5 mV at tt, ff_cold_high and sf_cold_low, where its V_GS is 0.973, 0.989 and 0.949 V. ``test_least_headroom_picks_the_smallest_margin_in_any_order`` in ``tests/test_lookup.py`` covers the choice of corner.
   * - R5
     - Shunting ``ib`` to ``vss`` in power-down keeps 10 uA flowing from the battery while a bench that feeds ``ib`` from its own supply reports tens of nA.
     - Medium
     - ``ib`` is opened by a series switch in power-down, and every bench feeds ``ib`` from a pfet_g5v0d10v5 mirror on ``vdd``.
     - The ``powerdown`` and ``wake`` benches. Not built yet.
   * - R6
     - The datasheet is written from sign-off's own output, so a ``[[rebuilt]]`` entry is judged before the file exists.
     - Medium
     - The datasheet is not a ``[[rebuilt]]`` view. ``make datasheet-check`` runs after sign-off and compares figures within 1 %.
     - ``make datasheet-check`` and its tests. Not built yet.
   * - R7
     - A sweep that calls ``reset`` for every L and V_SB pays about 160 s of model loading per table, so 30 tables take over 40 min on 2 cores.
     - High
     - One deck per table with one device for each L, V_DS and V_SB changed with ``alter``, and no ``reset``.
     - ``make bench-tables``, whose figures are in the README: one table takes 7.1 s and all 30 take 36.1 s on 8 cores and 140.8 s on 2. ``test_deck_sweeps_once_without_reset`` in ``tests/test_sweep.py`` holds the deck to one model load and no ``reset``.
   * - R8
     - On the symmetric schematic the differential response to supply ripple or input common mode is zero, so PSRR and CMRR are meaningless and the M15 and M16 offset is never judged.
     - High
     - ``output_cm_error_mismatch`` is a binding row over 40 samples, PSRR and CMRR are judged on the worst of 40 samples, and the decks print finite figures for a zero response.
     - The locked rows with 40 samples. The op bench is not built yet.
   * - R9
     - Linear interpolation in L is about 12 % off between grid points, so W of a device at L = 1.5 um comes out 11 % small.
     - Medium
     - L points of 1.5 and 3 um are added, interpolation in L is done on I_D·L/W, gds·L and C_gg/(W·L), and the accuracy test uses L = 1.2 um. The weights are taken in 1/L, because with weights linear in L the PMOS at L = 1.2 um read 2.3 % high at tt.
     - The lookup accuracy test at L = 1.2 um, whose largest difference at tt and ss 125 C is 0.57 %. ``test_length_interpolation_keeps_the_normalised_current`` in ``tests/test_lookup.py``.
   * - R10
     - Switches and dummies sit off the table grid, so a lookup that never clips raises at every corner.
     - Medium
     - Only devices with a gm/ID target are predicted, and the rest are listed as not predicted. The V_GS axis ends at 3.65 V.
     - ``test_axis_edges`` and ``test_derived_key_edges`` in ``tests/test_lookup.py`` pass at each end of every axis and fail just past it, naming the axis. The listing of devices that are not predicted belongs to the predictions step, which stands in ``signoff/pending`` as ``almar:predictions``.
   * - R11
     - Mixed resistor and capacitor corners were read as impossible to write.
     - Low
     - No change, because the finding did not hold. ``signoff validate`` accepts the limits file with its mixed corners.
     - ``signoff run signoff/amplifier.toml`` in CI, whose lock check passes and whose corner item lists all five corners.

Findings of the second review
-----------------------------

These cases concern the comparator, which is not built yet. Each rule below is the requirement on its bench, and the bench is built to it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R12
     - The delay row fixes the overdrive but not the starting level. A preamplifier with a gain of 20, one pole of time constant T and an output that limits at 1 V crosses zero after 0.69T when stepped from -10 mV, and after 1.79T when stepped from -400 mV, which is where the amplifier's output can start. With T = 100 ns the short step passes the 100 ns row while the delay in use is 179 ns. The two times follow from ln 2 and ln 6 and were checked by hand only.
     - High
     - The delay bench steps the input from 400 mV on the opposite side of the trip point to 10 mV past it, in both directions, and reports the slower edge.
     - The comparator delay bench. Not built yet.
   * - R13
     - No row measures the comparator's wake-up. A bias node of 5 pF that must move 1 V from a 0.5 uA branch settles 10 us after ``pd`` falls, so the output is wrong for the whole conversion window while every settled row passes.
     - High
     - A wake bench releases ``pd`` with a 10 mV input of each polarity and requires a correct, stable output within 3 us at every corner. This is a project check, because the locked comparator rows hold no wake limit.
     - The comparator wake bench. Not built yet.

Cell checks
-----------

The input pair is held to two measurements of ALMAR's own. The ring check reads the GDS and fails when a MOS gate lies outside a closed tap ring of its type. The centroid measurement traces each gate's poly to its labelled net and requires the area-weighted gate centroids of M1 and M2 to coincide within 5 nm.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
     - Test
   * - The cell as built
     - ring check passes, centroids coincide
     - ``tests/test_rings.py``, ``tests/test_centroid.py``
   * - The ring removed, a one-grid-step gap in the ring, an NMOS inside an n+ ring, a missing or garbled GDS
     - ring check fails
     - ``tests/test_rings.py``
   * - One M1 gate moved by 40 nm (centroids 5 nm apart)
     - passes
     - ``tests/test_centroid.py``
   * - One M1 or M2 gate moved by 50 nm (centroids 6.25 nm apart)
     - fails
     - ``tests/test_centroid.py``
   * - Tap pieces meeting only at corners, a diffusion running out over the ring, a PMOS whose n+ ring sits on another well
     - ring check fails
     - ``tests/test_rings.py``
   * - Gates left floating, an input net in two labelled pieces, both input labels on one net
     - the centroid measurement fails
     - ``tests/test_centroid.py``
   * - The ring left out of the generator
     - ``make ring-check`` fails
     - ``[[fault]] ring_removed`` in ``signoff run``
