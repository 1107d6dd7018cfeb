.. written by python -m almar.crossings

Corner crossings
================

The two-stage fully differential amplifier is signed off at five locked corners. Each of them ties one process corner to one temperature, one supply and one resistor and capacitor corner, and the ranges of those corners allow other combinations as well. Here sign-off's own benches were run unchanged with ``signoff sim`` outside CI at each locked corner over the range of temperature and supply, and at twelve crossings of the corner ranges with resistor and capacitor corners of their own.

Conditions
----------

Each locked corner keeps its process and its resistor and capacitor corner and is run at -40, 27 and 125 C and at 2.97, 3.3 and 3.63 V, 45 conditions in all. A condition is named by its corner, its temperature and its supply.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 16 16

   * - Corner
     - Process
     - Resistors
     - Capacitors
     - Signed off at (C)
     - Signed off at (V)
   * - tt
     - tt
     - nominal
     - nominal
     - 27
     - 3.3
   * - ss_hot_low
     - ss
     - high
     - high
     - 125
     - 2.97
   * - ff_cold_high
     - ff
     - low
     - low
     - -40
     - 3.63
   * - sf_cold_low
     - sf
     - high
     - low
     - -40
     - 2.97
   * - fs_hot_high
     - fs
     - low
     - high
     - 125
     - 3.63

The crossings are slow devices when cold, fast devices when hot at the low supply, and resistors and capacitors against the transistors. A crossing is named by its case.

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

At each condition the benches other than op run once without mismatch, in one ``signoff sim`` call, and op runs once without and over 40 mismatch samples, in a second call. The rows psrr_differential and cmrr are judged on samples alone and are not run here. The document Mismatch samples gives them at ss_hot_low and fs_hot_high.

The locked file holds no corner of a crossing. The runner therefore writes ``amplifier.toml`` beside the runs, a configuration that includes ``signoff/amplifier.toml`` and adds the twelve crossings as corners, and requires ``signoff validate`` to accept it before any run.

Each figure and each verdict is sign-off's, from its values file and from what ``signoff sim`` printed. The margin is the distance to the nearer limit and is positive inside it. A values file or printout that is missing, cut short, or names another condition stops the runner with an error. A bench that gave no figure at a condition is listed with sign-off's reason, and the runner then exits non-zero.

Run
---

The figures were made by ``python -m almar.crossings --jobs 4`` at commit 0fede03 on 2026-12-25, with at most 4 ``signoff sim`` calls at once. Its 114 calls took 14 min 21 s. It covered all 45 conditions of the locked corners and all 12 crossings. The calls at one condition were these.

::

   signoff sim signoff/amplifier.toml openloop cmloop step cmstep psrr cmrr noise wake powerdown --corner tt --at temp=-40 --at vdd=2.97 --samples 0 --seed 0 --out build/crossings/tt_temp_-40_vdd_2.97/benches -j 1
   signoff sim signoff/amplifier.toml op --corner tt --at temp=-40 --at vdd=2.97 --samples 40 --seed 0 --out build/crossings/tt_temp_-40_vdd_2.97/samples -j 1

Least margins
-------------

The table gives, for each row with a limit, the figure of least margin over all conditions and samples, and sign-off's verdict on it. A condition at which a row gave no figure is left out of its least margin and is listed under Conditions without a figure.

.. list-table::
   :header-rows: 1
   :widths: 22 9 20 14 26 12 9

   * - Row
     - Kind
     - Limit
     - Figure
     - Condition
     - Margin
     - Sign-off
   * - supply_current
     - binding
     - at most 500 uA
     - 346.9 uA
     - ss_hot_low, 125 C, 3.63 V
     - 153 uA
     - met
   * - output_cm_error
     - binding
     - -20 to 20 mV
     - -6.039 mV
     - fs_hot_high, 125 C, 2.97 V
     - 14 mV
     - met
   * - output_cm_error_mismatch
     - binding
     - -20 to 20 mV, every sample
     - -19.45 mV
     - fs_hot_high, 125 C, 2.97 V, sample 34
     - 0.549 mV
     - met
   * - dc_gain
     - binding
     - at least 60 dB
     - 97.42 dB
     - sf_hot_low
     - 37.4 dB
     - met
   * - unity_gain_frequency
     - binding
     - at least 10 MHz
     - 16.03 MHz
     - fs_hot_high, 125 C, 2.97 V
     - 6.03 MHz
     - met
   * - phase_margin
     - binding
     - at least 55 deg
     - 70.43 deg
     - ss_hot_low_res_low
     - 15.4 deg
     - met
   * - cm_phase_margin
     - binding
     - at least 45 deg
     - 55.24 deg
     - ss_hot_low_res_low
     - 10.2 deg
     - met
   * - wake_settling
     - binding
     - at most 3 us
     - 0.356 us
     - ss_hot_low, -40 C, 2.97 V
     - 2.64 us
     - met
   * - powerdown_current
     - stretch
     - at most 50 nA
     - 4.021 nA
     - sf_cold_low, 125 C, 3.63 V
     - 46 nA
     - met
   * - step_settling
     - stretch
     - at most 200 ns
     - 49.36 ns
     - ff_hot_low
     - 151 ns
     - met
   * - offset_sigma
     - stretch
     - sigma at most 3 mV
     - 2.31 mV
     - fs_hot_high, 125 C, 2.97 V, 40 samples
     - 0.69 mV
     - met
   * - cm_step_settling
     - stretch
     - at most 200 ns
     - 199.6 ns
     - ff_hot_low
     - 0.374 ns
     - met
   * - slew_rate
     - stretch
     - at least 10 V/us
     - 15.73 V/us
     - sf_hot_low
     - 5.73 V/us
     - met
   * - psrr_common_mode
     - stretch
     - at least 35 dB
     - 31.23 dB
     - fs_hot_high, 125 C, 2.97 V
     - -3.77 dB
     - missed

The printed rows have no limit. Their least and greatest figures were these.

.. list-table::
   :header-rows: 1
   :widths: 20 16 24 16 24

   * - Row
     - Least
     - Condition
     - Greatest
     - Condition
   * - noise_1khz
     - 232.7 nV/rtHz
     - fs_cold_low
     - 297.9 nV/rtHz
     - ff_cold_high, 125 C, 3.63 V
   * - noise_total
     - 30.97 uVrms
     - fs_cold_low
     - 41.74 uVrms
     - fs_hot_high, 125 C, 3.63 V

Figures past a limit
--------------------

Sign-off judged these figures past their row's limit. For a row over samples the worst sample is given.

.. list-table::
   :header-rows: 1
   :widths: 26 22 9 14 20 12

   * - Condition
     - Row
     - Kind
     - Figure
     - Limit
     - Margin
   * - tt, 125 C, 2.97 V
     - psrr_common_mode
     - stretch
     - 34.5 dB
     - at least 35 dB
     - -0.504 dB
   * - ss_hot_low, 125 C, 2.97 V
     - psrr_common_mode
     - stretch
     - 32.63 dB
     - at least 35 dB
     - -2.37 dB
   * - ss_hot_low, 125 C, 3.3 V
     - psrr_common_mode
     - stretch
     - 33.16 dB
     - at least 35 dB
     - -1.84 dB
   * - ss_hot_low, 125 C, 3.63 V
     - psrr_common_mode
     - stretch
     - 33.02 dB
     - at least 35 dB
     - -1.98 dB
   * - fs_hot_high, 27 C, 2.97 V
     - psrr_common_mode
     - stretch
     - 34.18 dB
     - at least 35 dB
     - -0.824 dB
   * - fs_hot_high, 125 C, 2.97 V
     - psrr_common_mode
     - stretch
     - 31.23 dB
     - at least 35 dB
     - -3.77 dB
   * - fs_hot_high, 125 C, 3.3 V
     - psrr_common_mode
     - stretch
     - 32.17 dB
     - at least 35 dB
     - -2.83 dB
   * - fs_hot_high, 125 C, 3.63 V
     - psrr_common_mode
     - stretch
     - 32.53 dB
     - at least 35 dB
     - -2.47 dB
   * - ss_hot_low_res_low
     - psrr_common_mode
     - stretch
     - 32.66 dB
     - at least 35 dB
     - -2.34 dB

Conditions without a figure
---------------------------

Every bench gave its figures at every condition.
