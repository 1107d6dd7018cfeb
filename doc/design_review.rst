Design review
=============

The first three sections hold findings that came from reading the plan and from hand calculation. The fourth holds findings of probes of the built tables, lookup, netlist writer and checks. Each finding gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose test does not exist yet is listed in ``signoff/pending`` as ``almar:review:<ID>``.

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
     - ``[[fault]]`` entries ``rz_short`` and ``cc1_quarter``, each failing ``spec:phase_margin``. In the sign-off run of 2026-12-25 on the schematic, ``rz_short`` left 39.2 to 46.0 deg and ``cc1_quarter`` 40.3 to 45.5 deg over the five corners, against 77.1 to 94.3 deg of the clean design. The one-sided variants were run once with ``signoff sim`` on the same day. RZ1 alone shorted left 62.6 deg at fs_hot_high and 65.7 to 73.5 deg at the other corners, so it escapes the row. CC1 alone at a quarter left 48.8 deg at fs_hot_high, 54.2 deg at ss_hot_low and 55.4 to 62.0 deg elsewhere.
   * - R2
     - With M9 and M10 at three copies of M20 the output common mode moves by about 18 mV at -40 C, inside the 20 mV row, so the copy-ratio fault escapes.
     - High
     - M15 and M16 were held at gm/ID of at most 11 at the coldest corner, so the fault moved the output common mode by at least 30 mV. Since R62 the relation holds the fault's shift itself to at least 25 mV at every corner. Sizing prints the predicted effect of every fault.
     - ``[[fault]] sink_ratio_three`` fails ``spec:output_cm_error``. In the sign-off run of ``make check`` on 2026-12-26 on a clean clone of 69166e0 it moved the output common mode by 33.5 to 56.0 mV over the five corners, where sizing had predicted 34.0 to 54.3 mV (before the resize of R58 to R63, 38.0 to 62.6 mV). ``test_copy_ratio_shift`` and ``test_copy_fault_check`` in ``tests/test_relations.py`` hold the relation to hand values, and ``test_fault_predictions`` in ``tests/test_sizing.py`` holds the printed prediction at 25 mV or more at every corner.
   * - R3
     - Predictions read the sign-off report before sign-off has run, so on a clean clone the step fails or reads an old design.
     - High
     - Device predictions come from ALMAR's own operating-point runs before sign-off. The comparison of ω_u and margin runs after sign-off and fails on a missing report or figure.
     - ``make check`` runs ``make predictions`` before sign-off and ``make predictions-after`` after it. ``test_after_fails_without_report``, ``test_after_fails_on_garbled_report``, ``test_after_fails_without_spec_section``, ``test_after_fails_without_phase_margin_figure`` and ``test_after_fails_without_corner_row`` in ``tests/test_predictions.py`` cover the missing report, section and figure.
   * - R4
     - A lookup keyed on gm/ID sees the same overdrive at every corner, so the headroom check misses the 60 mV that the gcn diode loses at sf_cold_low, and a wrong-corner lookup cannot be caught.
     - High
     - The lookup takes gm/ID, I_D/W or V_GS as its key. Sized devices are evaluated at each corner with the I_D/W key. The accuracy test compares at a fixed V_GS.
     - ``test_lookup_matches_ngspice_at_fixed_gate_voltage`` in ``tests/test_lookup_accuracy.py`` compares I_D and gm at V_GS = 1.0 V (PMOS V_SG = 1.2 V) at tt 27 C and ss 125 C within 2 %. ``[[fault]] wrong_corner_lookup`` fails it, because the NMOS current at ss 125 C is 27 % above that at tt 27 C. ``test_diode_headroom_figures_match_ngspice`` holds a diode at 10 uA to ngspice within 5 mV at tt, ff_cold_high and sf_cold_low, where its V_GS is 0.973, 0.989 and 0.949 V. ``test_least_headroom_picks_the_smallest_margin_in_any_order`` in ``tests/test_lookup.py`` covers the choice of corner.
   * - R5
     - Shunting ``ib`` to ``vss`` in power-down keeps 10 uA flowing from the battery while a bench that feeds ``ib`` from its own supply reports tens of nA.
     - Medium
     - ``ib`` is opened by a series switch in power-down, and every bench feeds ``ib`` from a pfet_g5v0d10v5 mirror on ``vdd``.
     - The ``powerdown`` and ``wake`` benches, whose mirror's output device sits on ``vdd``, and the noise bench's ``switch_1k_nv`` and ``switch_total_uv``. In the sign-off run of 2026-12-25 the power-down current was 0.17 to 1.32 nA over the five corners, with the feeding mirror's output in triode a few mV under ``vdd`` and carrying the leakage of the open switch MS. The switch's integrated noise came out negative at ff_cold_high, -8.1e-14 uVrms, and positive and as small at the other corners. ``test_negative_noise_power_voids_the_run`` in ``tests/test_benches.py`` plants a negative total in a copy of the noise deck and requires the ngspice error.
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
     - The locked rows with 40 samples, judged on the ``op``, ``psrr`` and ``cmrr`` benches. In the sign-off run of 2026-12-25 on the schematic, the 40 samples at tt gave an output common-mode error from -15.2 to 10.5 mV, an offset sigma of 2.27 mV, a differential supply rejection of 95.2 to 136.3 dB and a common-mode rejection of 72.0 to 112.3 dB. At the five corners the symmetric schematic printed 199.8 to 200 dB for both. ``test_zero_differential_ripple_prints_a_finite_rejection`` in ``tests/test_benches.py`` runs the supply bench at tt and requires a finite figure.
   * - R9
     - Linear interpolation in L is about 12 % off between grid points, so W of a device at L = 1.5 um comes out 11 % small.
     - Medium
     - L points of 1.5 and 3 um are added, interpolation in L is done on I_D·L/W, gds·L and C_gg/(W·L), and the accuracy test uses L = 1.2 um. The weights are taken in 1/L, because with weights linear in L the PMOS at L = 1.2 um read 2.3 % high at tt.
     - The lookup accuracy test at L = 1.2 um, whose largest difference at tt and ss 125 C is 0.57 %. ``test_length_interpolation_keeps_the_normalised_current`` in ``tests/test_lookup.py``.
   * - R10
     - Switches and dummies sit off the table grid, so a lookup that never clips raises at every corner.
     - Medium
     - Only devices with a gm/ID target are predicted, and the rest are listed as not predicted. The V_GS axis ends at 3.65 V.
     - ``test_axis_edges`` and ``test_derived_key_edges`` in ``tests/test_lookup.py`` pass at each end of every axis and fail just past it, naming the axis. ``test_switches_and_dummies_are_not_predicted`` in ``tests/test_predictions.py`` holds the switch MS and the dummy MD1 to the list of devices that are not predicted, with no row of their own.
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

Findings on the changed plan
----------------------------

These findings come from the review of the plan after the first landing. The reviewer worked the cases by hand and ran about 20 single-thread operating points of small structures of 5 um fingers. R15 and R18 are covered by the tables and the lookup, and R14 and R16 by the sizing. R17 is covered by the Monte Carlo run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R14
     - The relations never see the resistor and capacitor corners. With RB alone at about 40 kOhm, res_high_po at 1.21 times nominal at ss_hot_low drops V_SD of the replica MB2 to 0.28 V, under its V_dsat of 0.365 V, and the output common mode moves by at least 27 mV against the 20 mV row.
     - High
     - Sizing evaluates every relation at the five sign-off corners with their supply and the kit's resistor and MIM values. The replica reference gets two relations of its own: V_SD of MB2 at least V_dsat + 150 mV, and within 50 mV of V_SD of M3.
     - ``test_replica_reference_holds_mb2_beside_m3`` in ``tests/test_sizing.py`` at ss_hot_low and fs_hot_high, and ``spec:output_cm_error`` at five corners, whose worst figure on the schematic was -5.8 mV at ss_hot_low in the sign-off run of 2026-12-25. MB2's drain is held by MB5, a replica of the cascode M5, and not by a resistor. The least margin of the tracking relation was 39 mV, at ff 125 C.
   * - R15
     - With 5 um fingers and L of at most 4 um the weakest gcn diode is 5/4, which leaves the sink M9 short of its V_dsat + 150 mV rule at every corner.
     - High
     - The tables hold lengths of 6 and 8 um and a finger width of 2 um beside 5 um.
     - ``test_a_longer_or_narrower_diode_clears_the_sink_headroom`` in ``tests/test_headroom.py`` works the stack of the gcn diode at Ib and M7 and M9 at 4 x 5/1 um and 2 Ib from the tables at the five sign-off corners. The 5/4 diode leaves M9 53 to 63 mV short, a 5/8 diode clears it by 48 mV or more and a 2/4 diode by 100 mV or more. ``test_stack_from_the_tables_matches_ngspice`` holds gcn and the drain of M9 to ngspice within 5 mV at tt, where they agree within 0.3 mV. Sizing chose a diode of one 2 um finger at L = 3.75 um, which leaves M9 27 mV beyond its rule at the worst of the 20 points. ``test_gcn_diode_beats_its_neighbours`` and ``test_cascode_headroom_at_signoff`` in ``tests/test_sizing.py`` cover the choice.
   * - R16
     - A ``[[rebuilt]]`` check of a file that the build overwrites proves nothing, because sizing would write the committed ``design/amplifier.json`` before sign-off compares it.
     - Medium
     - Sizing and views write under ``build/``, and ``[[rebuilt]]`` compares those files with the committed copies.
     - The ``[[rebuilt]]`` entry in ``signoff run`` compares ``design/amplifier.json`` with ``build/design/amplifier.json``. ``test_record_is_reproducible`` in ``tests/test_sizing.py`` writes the record twice and compares the files.
   * - R17
     - The mismatch rows run at the typical corner only, so the 40 samples never see ss_hot_low, where the error of R14 and the lowest gm/ID of M15 sit.
     - Medium
     - The locked rows stay. ``make montecarlo`` adds 40 samples of the op bench at ss_hot_low and fs_hot_high outside CI, and a miss there is a listed row.
     - ``make montecarlo``, which runs the ``op`` bench and judges both mismatch rows at each corner. Its run of 2026-12-25 over 500 samples at tt and 40 at each extreme corner missed no row. The worst output common-mode error was -19.24 mV at ss_hot_low, 0.76 mV inside the row, and -18.60 mV at tt. The offset sigma was 2.18 to 2.33 mV. The document Mismatch samples gives the figures and histograms.
   * - R18
     - A nested ``.dc`` at 25 mV steps of V_DS multiplies the data by 14.6, to about 4.3 GB of raw sweep text and 1.65 GB of tables, past the 3 GB beyond which sign-off treats each fault's copy of the build differently.
     - High
     - V_DS points are added where gds changes fastest, the current is interpolated across V_SB as its logarithm at equal V_GS - V_th, the sweeps are written as binary raw files and deleted once a table is written, and the tables are stored in single precision.
     - ``test_complete_run_writes_a_table_and_deletes_the_sweeps`` in ``tests/test_sweep.py``. ``make bench-tables`` gives the size of the 30 tables, and the off-grid test gives the accuracy. The README holds both figures.

Findings of the probes
----------------------

The landed tables, lookup, netlist writer and checks were probed in three ways. The lookup was compared with single-device ngspice runs at 160 random off-grid points, the finger forms of one device were simulated side by side, and small mutations were planted in copies of the ring check, the centroid measurement and the lookup. R31 to R33 were found while the repairs were made.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R19
     - ngspice chooses a kit model bin from the total W of an ``nf`` device and evaluates it at the finger width, and the kit's corner threshold shift also takes the total W. At tt, L = 1 um and V_DS = 1.65 V, ``W=32 nf=8`` carried 89.6 uA at V_GS = 1.0 V against 83.3 uA for eight 4 um fingers, and a PMOS 16 % less. Magic extracts one device per finger, so the schematic and the extracted netlist simulated differently.
     - High
     - The SPICE writer writes one kit instance per finger with W the finger width, nf = 1, and ad, as, pd and ps of the strips that the layout draws. An inner strip is shared by two fingers, and every perimeter runs round its strip, because the kit's models take perMod = 1.
     - ``tests/test_spice.py`` checks the finger lines of 1, 2, 3 and 8 fingers against hand values and the summed areas against the drawn GDS. ``make extracted-currents`` simulates the input pair's schematic and Magic's extraction at the five corners, which agree within 0.001 pA. LVS matches 20 devices and 6 ports.
   * - R20
     - The tables held one finger width, 5 um. A 4 um PMOS finger read 4.5 % low in I_D and 3 % high in gm/ID at tt.
     - Medium
     - The tables hold fingers of 2 and 5 um. The lookup takes the finger width and the finger count, and refuses a width that no table holds.
     - ``test_width_that_no_table_holds_is_refused`` and ``test_each_finger_width_reads_its_own_plane`` in ``tests/test_lookup.py``.
   * - R21
     - Off the grid, gds differed from ngspice by a median of 5.4 % and at worst a factor of 2, nearly always high, where V_DS lay between two coarse steps near the edge of saturation. gm was off by up to 5 % there.
     - High
     - V_DS points of 0.15, 0.25, 0.4, 0.575, 0.65 and 1.0 V are added, and every quantity is interpolated across V_DS and V_SB through the three nearest points, currents and conductances as logarithms.
     - The off-grid test ``tests/test_lookup_offgrid.py``, whose 54 cases all passed, with a worst gds of 2.0 % and a worst gm of 0.8 % (``make bench-lookup``). A wider probe of 2,085 points found gds past 5 % at 9 of them, all a PMOS at large overdrive with V_SD between 0.75 and 1.0 V. The two worst, at +7.2 % and -5.9 %, were listed misses until R52 and now pass in ``test_lookup_at_the_worst_points_of_the_probes``.
   * - R22
     - Below 0.15 V of overdrive the current read high by a median of 10 % and up to 17 % between V_SB grid points, and the V_GS that the gm/ID key returned gave a gm/ID up to 19 % above the request.
     - High
     - Each neighbouring plane is read at the overdrive of the request, with V_th itself interpolated through three V_SB points, and currents are blended as logarithms.
     - ``test_threshold_shift_with_body_is_followed_in_weak_inversion`` in ``tests/test_lookup.py`` and the off-grid test, whose gm/ID key is within 0.4 % in every case.
   * - R23
     - The table's I_D was the drain terminal current, which holds the substrate current. For a PMOS above 2.5 V of V_SD with L between 1.5 and 2 um the substrate current changes by four decades across the kit's bin edge at 2 um, so the interpolated terminal current read 37 % low while the channel current read 9 % high.
     - Medium
     - The table stores the channel current and the substrate current apart. ``Point.id`` and the I_D/W key are the channel current and ``Point.terminal`` is their sum. The accuracy tests compare the channel current with ngspice's channel current.
     - ``test_substrate_current_is_its_own_quantity`` in ``tests/test_lookup.py`` and the two accuracy tests.
   * - R24
     - The raw sweep text stayed in ``build/`` after each table was written, and nothing held the build or the table time to a budget.
     - Medium
     - The sweeps are binary raw files that are deleted once their table is written, the tables are stored in single precision, and ``make bench-tables`` reports the time and the size.
     - ``test_complete_run_writes_a_table_and_deletes_the_sweeps`` in ``tests/test_sweep.py`` and the figures of ``make bench-tables`` in the README.
   * - R25
     - The only accuracy test sat at one L and one V_DS, with V_SB on the grid, and compared I_D and gm only. gds, C_gg or gmb could be doubled and every test passed.
     - High
     - A test draws 54 off-grid points with a fixed seed over both devices, tt, ss and ff, three temperatures and both finger widths, and compares I_D, gm, gds, C_gg and gmb with ngspice, and the gm/ID that ngspice gives at the V_GS that the gm/ID key returns. C_gg in ngspice is taken from the gate current of an AC run, apart from the operating-point capacitances that the table stores. The fixed-gate test compares the same five quantities.
     - ``tests/test_lookup_offgrid.py`` and ``tests/test_lookup_accuracy.py``. Planted copies with gds, C_gg or gmb doubled fail both.
   * - R26
     - The ring check passed five planted mutations: a p+ ring that ignores its implant, a gate with neither implant, an n+ ring off the n-well, an NMOS typed without the n-well condition, and a ring area taken as a tap polygon's bounding box.
     - High
     - No change to the check. A case was written for each mutation.
     - ``test_nmos_inside_n_ring_fails``, ``test_gate_without_implant_fails``, ``test_nmos_implant_on_n_well_fails``, ``test_pmos_whose_well_reaches_one_side_of_the_ring_fails`` and ``test_nmos_inside_the_box_of_a_tap_but_not_its_hole_fails`` in ``tests/test_rings.py``. Each fails on its planted copy.
   * - R27
     - The centroid measurement passed three planted mutations: the offset taken in x only, the gate-area comparison dropped, and the limit moved from 5 to 6 nm.
     - Medium
     - No change to the measurement. Gates are moved in y as well as x, the case just past the limit sits at 5.625 nm, and a case has equal finger counts and unequal gate area.
     - ``test_offset_at_the_limit_passes``, ``test_offset_just_past_the_limit_fails`` and ``test_unequal_gate_area_on_one_centroid_fails`` in ``tests/test_centroid.py``.
   * - R28
     - The lookup passed planted mutations: the temperature or the process comparison dropped from the record check, lengths above 3 um up to 4 um served from the 3 um row, the grid edge tolerance widened from 1e-9 to 4e-3, the monotonic branch started one step early, and the V_SB and V_DS weights swapped or the V_DS weight reversed.
     - High
     - No change beyond the rewritten lookup. A case was written for each mutation.
     - ``test_each_record_field_is_compared_alone``, ``test_every_grid_point_reads_its_own_value``, ``test_edge_tolerance_is_rounding_only``, ``test_monotonic_branch_starts_after_the_last_step_down`` and ``test_body_and_drain_weights_follow_their_axes`` in ``tests/test_lookup.py``. Each fails on its planted copy.
   * - R29
     - Bad input was written or misread. Two cells of one name with different contents collapsed into one ``.subckt``. Names that SPICE misreads (a net ``d 1``, a device ``M 1``, ports ``a`` and ``A``, devices ``M1`` and ``m1``, a cell named as a kit device) were written. An unknown ``--device`` swept all 30 tables. W of nan raised a bare ValueError, the lookup divided by a zero width and returned a negative current for a negative one, a temperature stored as text failed with a format error, the table record's model, polarity and axes went unchecked, a temperature of 27.0 found no table, and a layout written to a folder left a ``.partial`` file.
     - Medium
     - Each is refused with an error that names the field, and nothing is written.
     - ``tests/test_description.py``, ``tests/test_spice.py`` and, for the lookup and the tables, ``test_width_must_be_positive``, ``test_numbers_must_be_finite``, ``test_temperature_stored_as_text_is_refused``, ``test_axes_of_another_grid_are_refused`` and ``test_temperature_given_as_a_float_opens_the_table`` in ``tests/test_lookup.py``. Resistor ``l``, Capacitor ``w`` and ``l`` and the input pair's bus room have cases at and one grid step past their limits.
   * - R30
     - On a fresh clone ``make`` stopped with ``No module named 'gdstk'``, because the virtual environment had to be made by hand.
     - Low
     - ``make`` makes ``.venv`` from ``requirements.txt`` when it is missing.
     - ``make`` followed by ``make check`` on a fresh clone with no virtual environment, and ``.ci/run``.
   * - R31
     - ngspice serves a length on a kit bin edge from the shorter bin and a length 1 nm longer from the next one. The two differ by up to 20 %: gds of a 5 um NMOS at ff, 125 C drops by 14 % from L = 1.0001 um to 1.001 um, and a PMOS current near threshold at ss, -40 C by 20 % from 0.6 to 0.6125 um. An interpolation that ran from an edge into the next bin read up to 42 % wrong in gds.
     - High
     - Each bin edge of 0.6, 0.8, 1, 2 and 4 um is swept on both sides, at the edge and 5 nm past it, and the lengths 0.55, 0.7, 0.9, 0.95, 1.25 and 5 um are added inside the bins. Interpolation in L runs through the three nearest lengths of one bin, in 1/L.
     - ``test_length_pieces_split_at_every_bin_edge`` and ``test_length_between_an_edge_and_the_next_bin_uses_both_sides`` in ``tests/test_lookup.py``, and the off-grid test.
   * - R32
     - Interpolation along V_GS between the 25 mV steps, linear in the logarithm of the current, read 0.7 to 1 % low near threshold at -40 C, which took one off-grid case past the 2 % limit of gm.
     - Medium
     - Each curve is read along V_GS through the four nearest steps.
     - The off-grid case ``n_ff_m40_04``, now within 0.4 % in I_D and gm.
   * - R33
     - For the g5v0d10v5 devices the kit's sf corner shifts V_th of the NMOS by -45 mV and of the PMOS by -80 mV (its ``delvto`` takes the PMOS threshold more negative), so sf is a fast NMOS with a slow PMOS and fs the reverse. At -40 C and V_GS = 1.0 V the NMOS at sf carries 17.2 uA against 7.3 uA at tt. A relation or a corner study that reads the corner names literally picks the wrong worst case.
     - Medium
     - The locked corners stay as they are. Sizing and the corner study take each corner from the tables, which hold the kit's own figures, and never from its name.
     - ``test_kit_sf_corner_is_fast_nmos_and_slow_pmos`` in ``tests/test_lookup_accuracy.py``.

Findings while sizing the amplifier
-----------------------------------

These were found while the amplifier was sized and its first three benches were run on the schematic at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R34
     - ngspice falls back to a transient operating point when Newton, gmin stepping and source stepping fail. The 1 TH inductors of the open-loop bench do not settle in that transient, and a run at ff_cold_high printed a gain of 6.7 dB and a crossover of 320 Hz as if they were figures. An ``ac`` analysis works out its own operating point again, so a check after ``op`` alone does not cover it.
     - High
     - Every deck switches the transient fallback off with ``optran 1 1 1 0 0 0``, so a missed operating point is an ngspice error that voids the run. Newton starts from node sets printed from the sizing's estimate. With node sets typed from an older design, 0.1 to 0.3 V off at the cold corners, the operating point at ff_cold_high and sf_cold_low was reached only by the transient fallback. With the estimate's node sets all three benches converge by plain Newton at every corner and in every mismatch sample.
     - ``test_no_bench_falls_back_to_a_transient_operating_point`` in ``tests/test_benches.py``. R50 replaced the node sets.
   * - R35
     - With the bias mirrors at L = 1 and 2 um and the error amplifier's mirror on 2 um fingers at L = 2 um, the output common-mode error over the 40 samples at tt had a sigma of 13.6 mV and reached -33 mV. The ratio errors of M3 and M4 to MB2, of MT to MB1, of M9 and M10 to M20 and of the 3:1 and 2:3 chain all reach the output common mode through the error pair, whose gm/ID the crossover relation holds near 7.
     - High
     - The NMOS bias mirror and the PMOS mirror moved to L = 4 um at low gm/ID, the sinks to L = 2 um and the error amplifier's mirror to L = 4 um. The sigma fell to 5.3 mV and the worst sample to -14.9 mV. With the mirror at L = 3 um, as R36 settles it, the sigma is 5.6 mV and the worst sample -15.2 mV.
     - ``spec:output_cm_error_mismatch`` over 40 samples at tt in ``signoff run``.
   * - R36
     - The error amplifier's mirror on 5 um fingers at L = 4 um puts about 140 fF on ``eb`` against a g_m of about 33 uS, a pole near 38 MHz, and the common-mode margin fell to 48 deg at ff_cold_high.
     - Medium
     - The mirror uses one 2 um finger per unit. At L = 4 um the margin was 54.1 deg at ff_cold_high, and at L = 3 um it is 60.4 deg there and 62.8 to 66.7 deg elsewhere on the schematic, for 0.3 mV more common-mode error in the worst of the 40 samples.
     - ``spec:cm_phase_margin`` at five corners in ``signoff run``.
   * - R37
     - The benches feed ``ib`` from a mirror whose input branch takes its 10 uA from a supply of its own, so that the current is not counted. With AC ripple on ``vdd`` alone, the gate of the mirror's output device stays still while its source moves, and the mirror turns the ripple into about 80 uA/V of ``ib``. The common-mode supply rejection then read 28.5 to 39.2 dB over the five corners, against the 35 dB row, for a reference that no chip has.
     - Medium
     - The supply bench puts the same ripple on the mirror's input branch, as on a rail that the block and its reference share. The rejection reads 43.2 to 51.6 dB. Both figures are given in the README.
     - The ``psrr`` bench, ``test_stimuli_are_the_specified_ones`` in ``tests/test_benches.py``.
   * - R38
     - The noise bench names the series switch as ``xdut.xms`` to print its contribution. Sign-off renumbers the devices of an extracted netlist, so on the layout that name does not exist and the deck would stop with an ngspice error.
     - Medium
     - The switch's figures moved to ``benches/amplifier/switch_noise.sp``, the noise bench's circuit with analyses of its own, which ``make switch-noise`` runs on the schematic at tt and which is not a sign-off bench. No sign-off deck names a device of the block, so the noise bench runs as it stands on an extracted netlist.
     - ``test_no_signoff_bench_names_a_device_of_the_block`` and ``test_signoff_runs_the_ten_benches_and_not_the_switch_deck`` in ``tests/test_benches.py``. ``tests/test_switch_noise.py`` holds the deck's circuit equal to the noise bench's, runs it at tt, and fails it on a missing figure or an unknown device. ``make switch-noise`` on 2026-12-25 on a230fb2 printed 5.0e-14 nV/rtHz at 1 kHz and 2.6e-14 uVrms from 1 Hz to 1 MHz.

Findings of the circuit review
------------------------------

These findings come from a review of the amplifier's benches against its circuit. R45 to R49 were repaired in the benches and left the circuit unchanged. R50 changed the detector and bias resistors and the way the benches close their loop, and R44 follows from it. The figures of R45 to R49 come from ``signoff sim`` of the ten benches at the five corners with ``--samples 0``, and of the op, psrr and cmrr benches over 40 samples at tt, run on 2026-12-25 on a230fb2 with the repaired benches.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R45
     - The supply bench put its ripple on ``vdd`` and the mirror's input branch only, so ripple on ``vss`` was never judged. Driven from ``vss``, the output common mode moves by 23.6 mV/V at ss_hot_low and 23.8 mV/V at fs_hot_high, a rejection of 32.5 dB against the 35 dB of psrr_common_mode, and the worst differential rejection of the 40 samples at tt falls from 95.2 to 74.1 dB. The path runs through the error amplifier. Its 3:1 and 2:3 mirror chain makes the current of M21 1.5 times that of M16 less half that of M15, so half of any change of the tail current reaches M21 as a differential input would, and it is referred to the input as that change over twice the g_m of M15. At ss_hot_low the tail MTC sits at a V_DS of 0.44 V against a V_dsat of 0.30 V, with 3.08 uS of output conductance over its four fingers, while the gates of M15 and M16 hold ``ct`` to 0.27 V/V of the ripple. MTC therefore loses 2.25 uA/V through its output conductance, and 1.32 uA/V more because ``gbn`` falls by 12.9 mV/V with ``ib``, 3.57 uA/V in all. With 53.4 uS in M15 the tail moves the output common mode by -33.4 mV/V, the output conductance of M21, whose drain follows ``cmo``, by -7.1 mV/V, and the current that the rest of the loop asks of M20 by +17.6 mV/V. The sum, -23.0 mV/V, lies within 3 % of the simulated -23.6 mV/V. At tt the same path gives -12.2 mV/V, or 38.3 dB.
     - High
     - The supply bench runs a second AC analysis with 1 V on ``vss`` alone. It prints each rail's figures, and ``diff_db`` and ``cm_db`` are the worse rail. The circuit is unchanged, so psrr_common_mode misses at ss_hot_low and fs_hot_high. In copies of the netlist that were not kept, an ideal 20.1 uA source in place of MTC raised the rejection at ss_hot_low to 39.4 dB, the bodies of M15 and M16 on ``ct`` to 39.8 dB, and an ideal ``ib`` only to 32.9 dB, so the feeding mirror is not the cause.
     - ``test_supply_rejection_drives_vdd_and_then_vss`` and ``test_row_figures_are_the_worse_rail_in_either_order`` in ``tests/test_benches.py``. The psrr bench gave a common-mode rejection of 32.5 dB at ss_hot_low and fs_hot_high and 38.3 to 42.6 dB at the other corners, and a differential rejection of 74.1 to 116.3 dB over the 40 samples, 74.1 dB at sample 29.
   * - R46
     - The rejection decks added 1e-10 to the response, so the exactly symmetric schematic printed 199.8 to 200 dB of differential supply and common-mode rejection at every corner under the names that the rows judge. A row at the corners would have read the floor as met.
     - High
     - A response under 1e-9 is printed under its name with ``_floor`` before ``_db``, which no row names. ``signoff sim`` reports a row whose figure a run does not print, or prints under another name, as not measured, and names the figures that the run did print, so the floor is never judged as met.
     - ``test_response_just_under_the_floor_is_not_judged`` and ``test_response_just_over_the_floor_is_judged`` plant a response of 0.99e-9 and 1.01e-9 in copies of both decks, and ``test_zero_differential_ripple_prints_a_finite_rejection`` requires the floor's name at tt. A copy of the psrr deck that printed its differential figure under another name left psrr_differential not measured over two samples in ``signoff sim``.
   * - R47
     - The noise bench integrated the input-referred noise to 1 MHz only, 35.5 uVrms at tt. A sampling stage after the amplifier sees the output noise of the whole band, 150.0 uVrms from 1 Hz to 1 GHz at tt.
     - Medium
     - The noise bench prints ``output_total_1g_uv``, the differential output noise from 1 Hz to 1 GHz, under the same check of a positive power as its other figures. No row names it, and sign-off prints it with the bench's figures.
     - ``test_negative_noise_power_voids_the_run`` plants a negative output total, and ``test_output_noise_to_1_ghz_exceeds_the_input_noise_to_1_mhz`` runs the bench at tt. The bench gave 137.4 to 166.4 uVrms over the five corners.
   * - R48
     - The slew rate was the mean slope between 10 % and 90 % of the step, 12.86 V/us at ss_hot_low. A mean slope takes in the start and the settling tail of the step, so it reads under the slew of the output. One pole at the corner's crossover of 16.85 MHz would give a mean slope of about 15.4 V/us.
     - Medium
     - ``slew_v_per_us`` is the largest magnitude of the slope of the differential output from the step to the end of the run. At ss_hot_low it is 16.36 V/us, 0.92 of the 17.83 V/us that the 40 uA tail MT gives into C_c of 2.244 pF at that corner.
     - ``test_slew_matches_the_tail_current_over_the_compensation_capacitance`` runs the step bench at ss_hot_low and holds the ratio to the hand figure between 0.75 and 1.25, which the mean slope, at 0.72, fails. slew_rate gave 16.08 to 29.20 V/us over the five corners.
   * - R49
     - The op and power-down benches printed the current from ``vdd`` alone. The 10 uA of the feeding mirror's reference branch, which ``vbias`` feeds, appeared in no figure, so which currents supply_current and powerdown_current count could not be read from the results.
     - Medium
     - Both benches print the reference branch as ``reference_ua`` and ``reference_na``, and the README gives the currents that each row counts.
     - ``test_reference_branch_is_printed_beside_the_supply_current`` in ``tests/test_benches.py``. The branch carried 10.0 uA at every corner, awake and asleep.
   * - R44
     - The decks started Newton from node sets on 20 nets inside the block, such as ``xdut.avg``, ``xdut.gcp`` and ``xdut.ls``. An extracted netlist keeps a net's name only where the top cell labels it, and names the other pieces of a resistive net NET__*, so on the layout a node set could name a net that does not exist.
     - Medium
     - R50 removed every node set, and the sign-off decks name the block's ports only. The layout must still label each port in the top cell.
     - ``test_no_bench_carries_node_sets`` and ``test_no_signoff_bench_names_a_net_inside_the_block`` in ``tests/test_benches.py``. A test that reads the decks and the GDS and fails on a probed net with no label comes with the layout.
   * - R50
     - Two of six conditions inside the ranges gave no figures from the decks as committed. At fs, 27 C and 2.97 V the op, open-loop and step benches stopped with too many iterations, and 25 of 40 op samples did the same. At tt, -40 C and 3.63 V the step bench started from ``outp`` at 5.0 V and ``avg`` at -295 V, and 12 of 40 op samples stopped with an argument out of range for ``^``. Two causes were found. First, in the buffer the input common mode follows the outputs, and below the supply range the amplifier then has a second operating point with both outputs at ``vss``, the input pair off and the fold outputs high. There the error amplifier's M21 leaves saturation (0.31 V of V_SD against 0.66 V of V_dsat at fs, -40 C and 2.78 V), M20 gets 19.4 uA, and M9 and M10 sink no more than the 38.8 uA that M3 and M4 source. Source stepping followed that branch and stopped at 78 to 84 % of the supplies, and gmin stepping failed as well. Newton reached the wanted point only from node sets within about 0.1 V of it. The node sets were fitted in ``vdd`` over the five corners and missed by up to 0.63 V at other temperatures, and even a fit over all 45 conditions left 0.38 V on ``gcp``, which spans 0.42 to 1.76 V. With the committed node sets the op bench failed at 7 of the 45 conditions, and with the 45-condition fit at 4. Second, the kit's ``res_xhigh_po`` multiplies its body resistance by 1.1228 - 0.1228 sqrt(1 + (1.304 V / L_eff)^2), which turns negative above about 190 V across the 27 um detector resistor. That gives the model false roots, and Newton found them with ``avg`` at -295 V and, once the node sets were gone, at -9e14 V with -2758 uA from ``vdd`` at fs, -40 C and 2.97 V.
     - High
     - RS1, RS2 and RP are ``res_high_po``, whose body is linear, at 200.05 um, 200.05 um and 96.085 um, and 96.09 um since R51 and R52 moved the lookup. The sizing chose RP again for the same 50 mV beyond the headroom of M3. Every awake bench except the wake bench feeds back the outputs' difference around ``vocm``, as the common-mode loop bench already did, so the input common mode is held at ``vocm`` while the differential loop is the buffer's, and no deck carries node sets. The wake bench keeps the plain buffer. After its power-down release it runs a second transient, awake, with both outputs held at ``vss`` until 2 us, and its run is void unless the outputs then reach the settled output of the first transient. At the 45 conditions in range the outputs leave that state in 0.10 to 0.15 us. It holds below range, at 2.6 and 2.7 V at fs at -40 C and 27 C and at ss at -40 C, and at 2.6 V at ss at 27 C and at tt at -40 C.
     - ``signoff sim`` of the ten benches at the five corners at -40, 27 and 125 C and 2.97, 3.3 and 3.63 V gave every figure at all 45 conditions, on 2026-12-25 with the changed circuit and benches. The op bench over 40 samples at each of the 45 conditions converged in all 1800 runs, with a worst output common-mode error of -19.46 mV at fs, 125 C and 2.97 V in sample 34 and an offset sigma of 2.38 to 2.51 mV. The wake bench at the 45 conditions gave every figure. ``signoff sim signoff/amplifier.toml wake --corner fs_hot_high,ss_hot_low,tt --at temp=-40,27 --at vdd=2.6,2.7,2.97`` gave the state's exit times and the void runs below range. ``test_no_bench_carries_node_sets``, ``test_awake_buffers_feed_back_the_difference_around_vocm`` and ``test_wake_keeps_the_buffer_and_holds_both_outputs_at_vss_while_asleep`` in ``tests/test_benches.py``.
   * - R70
     - The Ports table named no level for ``vocm``, the input common mode or ``pd``, though rows fail at 1.35 V, 0.9 V and a 1.8 V high respectively.
     - Medium
     - The table names the levels.
     - None.

Findings of the second lookup probe
-----------------------------------

These findings come from a probe of the lookup at 200 random off-grid points, 80 of them with V_DS from 2.5 to 3.6 V, and from 68 small changes planted one at a time in copies of the project's checks and benches at a230fb2. The figures of the repairs come from runs on 2026-12-25 at 2e989df and 2fd06cb.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R51
     - A PMOS of 5 um fingers at sf, 27 C, L = 2.31 um, V_SD = 3.11 V, V_SB = 0.72 V and V_SG = 1.41 V read a substrate current of 0.025 uA against 0.099 uA, so its terminal current read 8.6 % low. A PMOS of 2 um fingers at ff, 27 C and L = 0.56 um read it 36 times too high. The kit's impact ionisation law is I_sub = A x exp(-B / x) I_D with x = V_DS - V_dsat and the exponent held at 34. A and B are binned in 1/L, and in the PMOS they pass through zero near 2 um and, for 2 um fingers at ff, at 0.5 um, where I_sub rises to half of I_D and then falls to zero. Its logarithm carried across L missed by decades, and across V_DS it missed where the clamp bends the law.
     - Medium
     - The lookup finds B on each plane from the two highest drain voltages and A on each plane at its own drain voltage, carries both across the axes and evaluates the law at the gate voltage. A length with no substrate current at any bias drops out of the weights. The drain voltage 2.6 V and the lengths 1.75, 1.9, 2.1 and 2.5 um are added. Within about 0.07 um of 2 um a PMOS of 5 um fingers at ss and ff still misses, and two such points are listed misses.
     - ``test_substrate_current_follows_the_ionisation_law_inside_a_bin`` and four more cases in ``tests/test_lookup.py``. The off-grid test judges the substrate current from 2.5 V of V_DS with a limit of 10 %, worst 1.06 % over its 64 judged cases, where the former lookup missed 29 of them by up to 925 %. ``almar:misses:lookup_isub_pmos_ss_edge`` and ``almar:misses:lookup_isub_pmos_ff_edge`` in ``tests/test_lookup_accuracy.py``.
   * - R52
     - Six points at overdrives from 0.99 to 1.28 V read gds 5.6 to 13.8 % off, five of them in saturation with V_DS from 1.31 to 2.07 V, where the device leaves the triode region between the drain voltages 1.2, 1.65 and 2.2 V. A PMOS at ss, 125 C, V_SD = 3.57 V and L = 0.575 um read gds 6.9 % high, because gds·L has a minimum inside the shortest bin. The README placed the gds misses at V_SD between 0.75 and 1.0 V only.
     - Medium
     - The drain voltages 0.9, 1.4 and 1.9 V and the lengths 0.525 and 0.575 um are added. The off-grid draw reaches an overdrive of 1.3 V. The two former listed gds misses now pass, and the README's claim is replaced by the probe's figures.
     - The off-grid test, worst gds 2.56 % over 100 cases, and the eleven former misses in ``test_lookup_at_the_worst_points_of_the_probes``. A probe of 800 further points gave gds within 3.9 % wherever it is judged.
   * - R53
     - 19 of the 68 planted changes passed the whole suite, among them an inductor check of the open-loop bench without its magnitudes, a zero noise power printed as a figure, the smaller common-mode kick, the power-down current of the wrong sign, a GDS reader that takes two top cells or skips subcells, a Monte Carlo deck at the wrong temperature, runs killed by a signal counted as finished, a NaN from ngspice taken as a prediction, relations and misses exactly at their limits, a zero mismatch factor and a repeated axis value. A twentieth, the removed ``nodesets`` command, no longer exists.
     - High
     - A test with a case just past each limit, or a stimulus of known sense, was written for each. The prediction values now refuse a non-finite figure when read, and a killed ``signoff validate`` gives its exit status.
     - Each change was applied again to a clean clone of 2fd06cb and failed the tests written for it.

Findings of the layout primitives
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R54
     - The sense resistor RS1 of 200.05 um drawn as 16 segments of 11.595 um failed LVS against the schematic's single resistor, with L = 185.52 um in the layout against 200.05 um. Sign-off sums the lengths of series segments, while each segment must be shorter than L / 16 for the 16 ends to keep 200 kOhm.
     - High
     - A resistor's description carries its segments, each of the segment's L, and the netlist writes them in series. Sizing chooses the count for a near-square footprint and the length for the value at tt, RP by the same search for 50 mV beyond the headroom of M3.
     - ``sense_resistor`` in ``signoff run``, 16 devices matched, and ``tests/test_resistor_layout.py``.
   * - R55
     - CC1 of 31.475 um a side was larger than the 30 um unit that Magic's device generator draws.
     - Medium
     - A capacitor's description carries square units in parallel. Sizing takes the fewest units in a square array that keep the side within 30 um, four of 15.66 um for CC1, and the description refuses a larger unit.
     - ``test_capacitor_unit_above_the_largest_side_is_refused`` and ``miller_cap`` in ``signoff run``.
   * - R56
     - With a full met4 pad over each MIM unit, Magic's extraction added 91.2 fF between the plates of the Miller capacitor and 11.1 fF across the sense capacitor, 4.6 % and 4.4 % over their values.
     - Medium
     - Each top plate is reached by one bar of via3 along its upper edge, and the rows are joined beyond the bottom plate. The extracted values are 0.54 % and 0.58 % over.
     - ``make passive-values``, with a limit of 2 %, and ``tests/test_passive_values.py``.
   * - R57
     - The fault ``rz_short`` removes RZ1 and RZ2, and its build ``make netlists`` then stopped on the nulling resistor's cell, which sign-off counts as no catch.
     - High
     - The fault builds only the amplifier's netlist, which is all that its phase margin row reads.
     - ``[[fault]] rz_short`` in ``signoff run``.
   * - R69
     - The laid-out input pair was drawn at 4 um fingers against the sized 5 um, and LVS matched it to a netlist of the same defaults.
     - Medium
     - The cell is the amplifier's own instance of the pair.
     - ``tests/test_input_pair.py``.

Findings of the schematic over held-out seeds and conditions
------------------------------------------------------------

These findings come from runs of the amplifier as committed at 1207a03 at eight conditions inside the specification's ranges with a seed other than sign-off's, and from a gate-source sensitivity study of 29 operating points. The repair resized the common-mode path. Its figures come from runs on 2026-12-26: ``make montecarlo`` at seed 1 at commit 98ab789, ``make cm-spread`` at 3eaa1a9 and on a checkout of 1207a03, and ``make replay-sample``. The design of 98ab789 and 3eaa1a9 is the same.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R58
     - At seed 4711 one sample of 40 lay outside ±20 mV at six of the eight conditions, worst -23.82 mV at fs, 125 C, 3.1 V, resistors and capacitors high (sample 47110013). Over 300 samples there the mean was -4.91 mV and the sigma 5.90 mV, so the limit sat 2.6 sigma from the mean. The sign-off seed's worst sample was 0.54 mV inside.
     - High
     - The common-mode path is resized: the NMOS bias mirror to L of 6 um and ten fingers a unit, the PMOS mirror to L of 8 um, the error pair to three fingers of 5/4.5 um up to the crossover relation, the sinks to L of 2.25 um, the error mirror to 3.25 um and the level shift M22 to four fingers. The binding row ``output_cm_error_sigma`` of ``signoff/amplifier.toml`` holds the sigma of 40 samples to 4.0 mV at tt, ss_hot_low and fs_hot_high.
     - ``make montecarlo`` at seed 1 over 500 samples: sigma 3.49, 3.68, 3.66 and 3.70 mV at tt, ss_hot_low, fs_hot_high and fs_hot_3v1, and \|mean\| + 4 sigma 15.2, 17.5, 14.7 and 16.8 mV, every sample inside ±20 mV. ``output_cm_error_sigma`` in ``signoff run``, 3.75, 3.95 and 3.93 mV at tt, ss_hot_low and fs_hot_high over sign-off's 40 samples. The replay of sample 47110013 below.
   * - R60
     - The mean at the worst conditions was -4.91 to -5.65 mV, so a sigma row alone would leave \|mean\| + 4 sigma past 20 mV.
     - High
     - Two causes were found by reading each branch current at the operating point. MTC, at ``ct`` about 0.43 V and gm/ID of 6.6, ran near the edge of saturation and carried 1.0 % (tt) to 1.5 % (ss_hot_low) less than MB1, -1.5 to -2.7 mV at the output. M21 copies M19 at a V_SD of 1.0 V against 1.5 V at 2.97 V and carried 1.5 % less than 3/2 of M19 at ss_hot_low, -2.7 mV, and 0.5 % more at 3.63 V. The NMOS bias mirror at gm/ID of 11 leaves MTC 0.45 % short of MB1 at ss_hot_low, and M22 at four fingers and the larger gm15 shrink the rest. The gap of M21 cannot be closed by size.
     - ``op.vocm_error_mv`` without mismatch, from the sign-off run of ``make check`` on a clean clone of 69166e0: -1.18, -2.79, -0.29, -1.90 and +0.06 mV at the five corners, and -1.99 mV at fs_hot_3v1 from ``make cm-spread``. Over 500 samples at seed 1 the mean is -1.21, -2.82, +0.03 and -2.01 mV at the four conditions, each within 3 mV.
   * - R61
     - The spread relation as first written left out MB1, MT and MTC (19 % of the variance at tt, MB1 alone 14 %) and weighted the error pair's offset by its gm, where a series gate source shows it reaches the output one to one. It predicted 4.1 to 4.2 mV against 5.16 mV.
     - High
     - ``relations.cm_error_spread`` sums the threshold sigma times the sensitivity of all fifteen devices that set the sink current, the bias devices included and the pair one to one, and sizing prints it at the five corners. ``make cm-spread`` gives each device's share from gate sources. On 1207a03 it gave 5.08 mV at tt against 5.16 mV over 500 samples.
     - ``test_spread_lies_within_15_percent_of_the_monte_carlo_sigma`` (3.54 mV against 3.49 mV at tt) and ``test_spread_relation_against_the_gate_source_study`` (each sensitivity within 10 %, measured -5.1 % to +1.7 %) in ``tests/test_sizing.py``, and the hand cases of ``tests/test_relations.py``.
   * - R62
     - 55 % of the variance sat on the loop's own nodes, where area lowers the loop's poles, and the worst crossing had 10.2 deg of common-mode margin. The resize had no margin budget.
     - High
     - The common-mode phase margin keeps 49.5 deg at the five corners and 45 deg at every crossing. The crossover relation bounds gm15, and the copy-fault relation replaces the gm/ID limit of 11 of R2 by a shift of at least 25 mV at every corner. The trials in the table below set the sizes.
     - ``cm_phase_margin`` in ``signoff run``, least 52.2 deg at ff_cold_high, and ``make crossings`` at fe33aa3, least 46.64 deg at ss_hot_low_res_low. ``sink_ratio_three`` moved the output common mode by 33.5 to 56.0 mV. ``test_copy_fault_check`` in ``tests/test_relations.py`` and ``test_copy_fault_keeps_25_mv_everywhere`` in ``tests/test_sizing.py``.
   * - R63
     - The mismatch draws follow the order of instances, so after a resize seed 4711's sample 13 is another draw, and a 40-sample sigma scatters by about ±11 % from the draws alone.
     - Medium
     - ``make sample-shifts`` reads each device's threshold shift in sample 47110013 on a checkout of 1207a03, and ``make replay-sample`` applies the shifts, scaled by the square root of the old gate area over the new, to each finger's ``delvto`` at fs_hot_3v1. Gate sources were tried first and gave -22.69 mV on the old netlist, 1.13 mV short of the sample, because the kit's threshold term also enters the mobility. Schematic and extraction are to be compared on 500 samples.
     - The replay gives -23.75 mV on 1207a03 against -23.82 mV from ``signoff sim``, and -16.65 mV on the resized amplifier, 3.35 mV inside the row. ``tests/test_replay.py`` covers a missing or garbled shift table.

The trials below were sized by ``make sizing`` with one group changed at a time from the NMOS bias mirror of trial A, and simulated with ``signoff sim`` of the op, cmloop and cmstep benches at the five corners and at the crossing ss_hot_low_res_low, and with the gate-source study at tt, ss_hot_low, fs_hot_high and fs_hot_3v1. Trial B sized the error pair past the crossover relation.

.. list-table::
   :header-rows: 1
   :widths: 8 44 12 12 12 12

   * - Trial
     - Sizing
     - Spread, worst condition (mV)
     - Common-mode margin, least of five corners (deg)
     - Common-mode margin at ss_hot_low_res_low (deg)
     - ``vocm_error_mv`` at ss_hot_low (mV)
   * - 1207a03
     - as committed before the resize
     - 5.36
     - 60.3
     - 55.2
     - -5.76
   * - A
     - NMOS bias mirror at L of 8 um and gm/ID of 9
     - 4.96
     - 59.0
     - 53.7
     - -4.51
   * - B
     - A, error pair of three fingers of 5/4 um
     - 4.05
     - 54.6
     - 48.7
     - -3.20
   * - C
     - B, error mirror at L of 6 um, two fingers a unit
     - 3.44
     - 27.0
     - 22.7
     - -1.92
   * - D
     - A, error pair of three fingers of 5/5 um, error mirror at L of 6 um, one finger a unit
     - 3.83
     - 36.9
     - 32.7
     - -3.49
   * - G
     - A, error pair of five fingers of 5/8 um (common-mode step 225 ns at ss_hot_low)
     - 4.27
     - 52.3
     - 44.8
     - -3.76
   * - H
     - A, error pair of three fingers of 5/5 um, PMOS mirror at L of 8 um
     - 4.16
     - 56.7
     - 50.8
     - -3.80
   * - I
     - H, sinks at L of 3 um, three fingers a unit
     - 3.68
     - 45.9
     - 41.6
     - -3.74
   * - J
     - H, error mirror at L of 4 um
     - 3.74
     - 50.4
     - 45.0
     - -3.72
   * - Y
     - A, PMOS mirror at L of 8 um, error pair of three fingers of 5/4.5 um, M22 of four fingers, sinks at L of 2.5 um
     - 3.45
     - 48.5
     - 43.3
     - -3.01
   * - final
     - Y with the NMOS bias mirror at L of 6 um and gm/ID of 11, sinks at L of 2.25 um, error mirror at L of 3.25 um
     - 3.75
     - 52.2
     - 46.6
     - -2.79

Every device of the error mirror and the sinks is on a node of the loop, ``ea``, ``eb`` or ``cmo``, whose pole falls as its gate area grows, so their spread and the common-mode margin trade one against the other. No trial reached the aim of a 500-sample sigma of at most 3.4 mV. Trials C and Y came nearest, at 3.44 and 3.45 mV of spread, and both broke the margin rows. The aim stays a listed miss with its best figure, 3.70 mV at fs_hot_3v1 over 500 samples.

Findings of the probe of the checks at 1207a03
----------------------------------------------

These findings come from a probe of main at 1207a03 that compared the lookup with single-device ngspice runs, applied small changes one at a time to copies of the project's checks and generators, and gave the netlist writer descriptions that it should refuse. The figures of the repairs come from runs on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R59
     - A PMOS of 2 um fingers at ff, 27 C, L = 0.51 um, V_SD = 3.1984 V, V_SB = 1.1868 V and V_SG = 1.6329 V read a substrate current of 4.08 uA against 2.85 uA from ngspice, 43 % high, and its terminal current 3.5 % high. The kit gives this device no substrate current at 0.5 um, so that length dropped out, and A and B were carried on a straight line through 0.525 and 0.55 um, while A bends sharply down to its zero just above 0.5 um.
     - Medium
     - The window of lengths is filled again from the nearest lengths of the same kit bin that carry substrate current, so A and B keep a quadratic in 1/L. The point reads 1.56 % low. The two listed misses beside the 2 um edge pass with the same repair, at +0.57 % and +3.15 %, and their rows left ``signoff/pending``. Where only one length of a bin carries current, A is held at its value there. A synthetic law read 5.8 times high 2 nm above the zero of its A in that case, a listed miss. In the kit's 30 tables only 0.5, 2.0 and 2.005 um carry no substrate current, and each leaves three or more lengths of its bin that do.
     - ``ff_pmos_beside_0_5_um``, ``ss_pmos_below_2_um`` and ``ff_pmos_above_2_um`` in ``test_lookup_at_the_worst_points_of_the_probes``, ``test_silent_length_is_replaced_from_its_bin`` and ``test_prefactor_near_its_zero_with_one_length_of_the_bin_left``, listed as ``almar:misses:lookup_isub_zero_beside_one_length``, in ``tests/test_lookup.py``. ``make bench-lookup`` gave the same figures as before.
   * - R64
     - Six planted changes passed the whole suite: a ring check that takes a p+ tap ring inside an n-well as the ring of an NMOS, a wake bench that reads its supply current at 4 us while asleep, a capacitor generator that draws ``units`` copies and ignores ``multiplier``, a resistor generator that refuses only a multiplier below 1, ``worst()`` keeping the last of equal margins, and a lookup without its guard against a request below V_dsat.
     - High
     - A test was written for each, with a case that only the change lets through. The wake test draws 2 mA from ``vdd`` from 5.01 us on, after the release.
     - ``test_nmos_inside_a_p_ring_on_an_n_well_fails``, ``test_draw_of_2_ma_after_the_release_voids_the_wake_run``, ``test_copies_under_a_multiplier_are_drawn_as_more_units``, ``test_a_multiplier_other_than_1_is_refused``, ``test_worst_of_equal_margins_is_the_first`` and ``test_drain_just_under_saturation_keeps_the_logarithmic_reading``. Each change was applied to the working tree, and its test failed.
   * - R65
     - Where the exponent of the ionisation law is clamped on the 3.0 V plane and not on the 3.63 V plane, the two planes fit a free law as well as a held one. On a synthetic table the lookup read 0 for a constant B of 85 to 95 and 0.62 to 1.71 times the law for B = 100.
     - Medium
     - The 2.6 V plane decides between the two laws, and a ratio that is flat over the three planes to within 0.02 is read as held. For B of 85 to 100 the lookup follows the law within 1e-6. A length clamped on all three top planes bounds B from below only, and with such a length in a window the carried B came out too small, 16.6 % low on a synthetic table. Its B is now carried from the other lengths of the window wherever that lies above the bound. The tolerance of 0.02 covers the cubic along V_GS, which bent the top plane's ratio 0.6 % below the next where B / x passed 34 between two gate steps, so that no law was fitted and the current read twice the law. ``test_drawn_laws_are_followed_within_5_percent`` draws A and B straight in 1/L for twelve synthetic tables and asks each at 150 off-grid points, and the worst error is 0.9 %. On a first draw of this kind the lookup before this repair read up to 1.5e7 times the law. Two planes of the kit's tables are read as clamped on all three planes, and 29,905 of 1,178,878 fitted planes take the held law.
     - ``test_exponent_clamped_on_the_lower_top_plane_only``, 16 cases, ``test_window_with_a_length_clamped_on_every_top_plane``, ``test_top_plane_bent_by_the_clamp_between_gate_steps`` and ``test_drawn_laws_are_followed_within_5_percent`` in ``tests/test_lookup.py``.
   * - R66
     - The description accepted a resistor or a capacitor whose two terminals are one net, and a port or net named like the joint of a resistor's segments. A port ``R1_j1`` beside ``R1`` of three segments wrote ``XR1_s1 R1_j1 R1_j1``, which shorted the first segment without a word.
     - High
     - A resistor or capacitor refuses one net on both terminals, in either case. A cell refuses a port, a device's net or an instance's net that the netlist writes as the joint of one of its resistors.
     - ``test_resistor_across_one_net_is_refused``, ``test_capacitor_across_one_net_is_refused`` and the three joint cases in ``tests/test_description.py``.
   * - R67
     - The README's opening said that the schematic met every binding and stretch row while psrr_common_mode missed at ss_hot_low and fs_hot_high, and named only the input pair as laid out.
     - Low
     - The opening names the sign-off run at 69166e0 and the crossings at fe33aa3, after which every row that the benches judge was met, the unmeasured area row, the missed sigma aim and the six signed-off cells.
     - None. The figures come from the runs that the opening names.
   * - R68
     - ``pytest.approx`` adds an absolute tolerance of 1e-12 unless it is given one, so comparisons of substrate currents near 1e-18 A and of capacitances near 1e-12 F passed whatever the value. ``test_exponent_clamped_on_every_plane_gives_a_current_in_proportion_to_x`` passed on the lookup before R65, which read that current wrong, and the window of R65 that read 16.6 % low passed too.
     - High
     - Each comparison whose value lies where 1e-12 outweighs its relative tolerance takes ``abs=0``. They were found by a run of the whole suite with a wrapper of ``approx`` that recorded them. 25 comparisons in ``tests/test_lookup.py``, ``tests/test_passive_values.py``, ``tests/test_reference.py`` and ``tests/test_wake.py`` now take it. A second run with an absolute tolerance of 0 on every comparison that names none passed.
     - The same tests. On the lookup before R65 the comparison of the clamped case fails.

Cell checks
-----------

The input pair and the fold sources are held to measurements of ALMAR's own. The ring check reads the GDS and fails when a MOS gate lies outside a closed tap ring of its type. The centroid measurement traces each gate's poly to its labelled net and requires the area-weighted gate centroids of M1 and M2 to coincide within 5 nm.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
     - Test
   * - The cell as built
     - ring check passes, centroids coincide
     - ``tests/test_rings.py``, ``tests/test_centroid.py``
   * - The ring removed, a one-grid-step gap in the ring, an NMOS inside an n+ ring or inside a p+ ring that sits on an n-well, a missing or garbled GDS
     - ring check fails
     - ``tests/test_rings.py``
   * - One M1 gate moved by 40 nm in x or in y (centroids 5 nm apart)
     - passes
     - ``tests/test_centroid.py``
   * - One M1 or M2 gate moved by 45 nm in x or in y (centroids 5.625 nm apart)
     - fails
     - ``tests/test_centroid.py``
   * - Every finger of one device 10 nm longer about its centre (centroids coincide, gate areas differ)
     - fails
     - ``tests/test_centroid.py``
   * - Tap pieces meeting only at corners, a diffusion running out over the ring, a PMOS whose n+ ring sits on another well or reaches the well on one side only
     - ring check fails
     - ``tests/test_rings.py``
   * - An NMOS in an n+ ring on or off the well, gates with no implant, an NMOS implant on n-well, an NMOS inside the bounding box of a tap but not in its hole
     - ring check fails
     - ``tests/test_rings.py``
   * - Gates left floating, an input net in two labelled pieces, both input labels on one net, a garbled GDS
     - the centroid measurement fails
     - ``tests/test_centroid.py``
   * - The fold sources as built, and with their n-well split where the two wells touch
     - ring check passes
     - ``tests/test_rings.py``
   * - The fold sources with a one-grid-step gap in their n+ ring, the ring on a well one grid step away from the devices' well, the ring's implant made p+, the ring removed from the well
     - ring check fails
     - ``tests/test_rings.py``
   * - The NMOS groups' ring left out of the generator
     - ``make ring-check`` fails on the input pair
     - ``[[fault]] ring_removed`` in ``signoff run``
