Corner crossings
================

The two-stage fully differential amplifier is signed off at five locked corners. Each of them ties one process corner to one temperature, one supply and one resistor and capacitor corner. The ranges of those corners allow other combinations as well, and the corners of a block do not count as closed until each of its benches has been run once at these crossings, outside CI. The crossings are of three kinds.

- Slow and cold. ss and fs devices at -40 C, which sign-off runs at 125 C only, and sf devices at -40 C on 3.63 V, which sign-off runs on 2.97 V.
- Fast and hot at low supply. ff and sf devices at 125 C on 2.97 V, which sign-off runs at -40 C only, and ff devices at 125 C on 3.63 V as well.
- Passives against transistors. tt devices with resistors and capacitors at opposite corners, and the sign-off corners ss_hot_low and ff_cold_high with their resistor and capacitor corners reversed.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 14 12 12

   * - Case
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - ss_cold_low
     - ss
     - 2.97
     - -40
     - high
     - high
   * - ss_cold_high
     - ss
     - 3.63
     - -40
     - low
     - low
   * - ff_hot_low
     - ff
     - 2.97
     - 125
     - high
     - high
   * - ff_hot_high
     - ff
     - 3.63
     - 125
     - low
     - low
   * - sf_hot_low
     - sf
     - 2.97
     - 125
     - low
     - high
   * - fs_cold_low
     - fs
     - 2.97
     - -40
     - high
     - low
   * - fs_cold_high
     - fs
     - 3.63
     - -40
     - low
     - high
   * - tt_res_low_cap_high
     - tt
     - 3.3
     - 27
     - low
     - high
   * - tt_res_high_cap_low
     - tt
     - 3.3
     - 27
     - high
     - low
   * - ss_hot_low_res_low
     - ss
     - 2.97
     - 125
     - low
     - low
   * - ff_cold_high_res_high
     - ff
     - 3.63
     - -40
     - high
     - high
   * - sf_cold_high
     - sf
     - 3.63
     - -40
     - low
     - high

Running the crossings
---------------------

``make crossings`` builds the netlists and runs ``python -m almar crossings``. For each case and each of the op, openloop, cmloop and wake benches it writes one deck in a folder of its own under ``build/crossings``. The deck holds a title line, the kit lines of the case as sign-off writes them, the schematic netlist, and the bench's circuit and control block. The bench's control block sets ngspice to one thread. Each folder also holds the kit's ngspice start file and the run's log, and at most ``JOBS`` runs go at once.

The bench's node sets are the one change to its text, and the wake bench, which starts from the sleeping operating point and carries none, is run as it stands. In the benches they are fitted in the supply over the five sign-off corners, because ngspice reads them before it knows the temperature. Each crossing instead starts from the sizing's estimate of the node voltages at its own process, supply, temperature and resistor corner.

Each figure that a run prints is judged against every binding row of the specification that names it. Rows over mismatch samples and stretch rows are not judged. The margin is the distance to the nearer limit and is positive inside it.

A run has failed when ngspice exits non-zero, prints an ``Error`` line, prints a figure that is not a finite number or leaves out a figure that a row needs. Its rows are then reported with the first error line in place of a figure. The command prints one line for each case and row, the worst figure of each row and every failed run, and writes the row of each case to ``build/crossings/crossings.csv``. It exits non-zero when a run has failed. A miss alone is a finding and exits zero.

Results
-------

The figures below come from ``make crossings`` on 2026-12-25, on the schematic, with the error amplifier's mirror at L = 3 um. All 48 runs gave their figures, and no figure missed its row.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 24 12

   * - Row
     - Limit
     - Worst figure
     - Case
     - Margin
   * - supply_current
     - at most 500 uA
     - 344.6 uA
     - ss_cold_high
     - 155.4 uA
   * - output_cm_error
     - -20 to 20 mV
     - -5.82 mV
     - ss_hot_low_res_low
     - 14.18 mV
   * - dc_gain
     - at least 60 dB
     - 97.3 dB
     - sf_hot_low
     - 37.3 dB
   * - unity_gain_frequency
     - at least 10 MHz
     - 16.32 MHz
     - sf_hot_low
     - 6.32 MHz
   * - phase_margin
     - at least 55 deg
     - 70.6 deg
     - ss_hot_low_res_low
     - 15.6 deg
   * - cm_phase_margin
     - at least 45 deg
     - 55.4 deg
     - ss_hot_low_res_low
     - 10.4 deg
   * - wake_settling
     - at most 3 us
     - 0.368 us
     - ss_cold_low
     - 2.63 us

Both loop margins are least at ss_hot_low_res_low, which differs from the sign-off corner ss_hot_low only in its low resistors and capacitors. Its differential phase margin is 6.5 deg under the least of the sign-off corners, 77.1 deg at fs_hot_high, and its common-mode margin 5.0 deg under their least, 60.4 deg at ff_cold_high.

Operating point at the cold crossings
-------------------------------------

With the node sets that the benches carry, the op and openloop runs failed at the five cold cases of slow or skewed devices: ss_cold_low, ss_cold_high, fs_cold_low, fs_cold_high and sf_cold_high. Newton iteration, gmin stepping and source stepping each missed the operating point, and the benches allow no transient fallback, so each run stopped with ``Error: The operating point could not be simulated successfully.`` Against the operating points that a diagnostic run with the transient fallback allowed found there, the node sets of ``gcp``, ``g3``, ``gbp`` and ``ea`` were up to 0.30 V off, because the PMOS V_SG grows at -40 C and the fit in the supply averages the hot and the cold sign-off corners. The source stepping of ss_cold_low stopped at 2.69 V of its 2.97 V with the buffer's inputs and outputs at 0.45 V and the input pair off. Started from the exact operating point, Newton reached it at once at ss_cold_low and fs_cold_high, and with the estimate of each case, as above, every run converged by Newton alone. The cmloop bench, whose input common mode is held at vocm, had converged at all twelve cases with the fitted node sets too.
