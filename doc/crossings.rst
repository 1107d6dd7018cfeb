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

The figures were made by ``python -m almar.crossings --jobs 4`` at commit 3eaa1a9 on 2026-12-26, with at most 4 ``signoff sim`` calls at once. Its 114 calls took 21 min 46 s. It covered all 45 conditions of the locked corners and all 12 crossings. The calls at one condition were these.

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
   * - output_cm_error_sigma
     - binding
     - sigma at most 4 mV
     - 3.999 mV
     - fs_hot_high, 125 C, 2.97 V, 40 samples
     - 0.00119 mV
     - met
   * - supply_current
     - binding
     - at most 500 uA
     - 352.5 uA
     - ss_hot_low, 125 C, 3.63 V
     - 148 uA
     - met
   * - output_cm_error
     - binding
     - -20 to 20 mV
     - -2.953 mV
     - fs_cold_low
     - 17 mV
     - met
   * - output_cm_error_mismatch
     - binding
     - -20 to 20 mV, every sample
     - -11.42 mV
     - ss_hot_low_res_low, sample 36
     - 8.58 mV
     - met
   * - dc_gain
     - binding
     - at least 60 dB
     - 98.45 dB
     - sf_hot_low
     - 38.4 dB
     - met
   * - unity_gain_frequency
     - binding
     - at least 10 MHz
     - 16.21 MHz
     - fs_hot_high, 125 C, 2.97 V
     - 6.21 MHz
     - met
   * - phase_margin
     - binding
     - at least 55 deg
     - 68.94 deg
     - ss_hot_low_res_low
     - 13.9 deg
     - met
   * - cm_phase_margin
     - binding
     - at least 45 deg
     - 46.64 deg
     - ss_hot_low_res_low
     - 1.64 deg
     - met
   * - wake_settling
     - binding
     - at most 3 us
     - 1.11 us
     - fs_cold_low
     - 1.89 us
     - met
   * - powerdown_current
     - stretch
     - at most 50 nA
     - 5.07 nA
     - sf_cold_low, 125 C, 3.63 V
     - 44.9 nA
     - met
   * - step_settling
     - stretch
     - at most 200 ns
     - 48.18 ns
     - ff_hot_low
     - 152 ns
     - met
   * - offset_sigma
     - stretch
     - sigma at most 3 mV
     - 1.987 mV
     - sf_cold_low, 125 C, 2.97 V, 40 samples
     - 1.01 mV
     - met
   * - cm_step_settling
     - stretch
     - at most 200 ns
     - 185.1 ns
     - ff_hot_low
     - 14.9 ns
     - met
   * - slew_rate
     - stretch
     - at least 10 V/us
     - 15.93 V/us
     - sf_hot_low
     - 5.93 V/us
     - met
   * - psrr_common_mode
     - stretch
     - at least 35 dB
     - 40.63 dB
     - fs_hot_high, 125 C, 2.97 V
     - 5.63 dB
     - met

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
     - 227.2 nV/rtHz
     - fs_cold_low
     - 289.8 nV/rtHz
     - ff_cold_high, 125 C, 3.63 V
   * - noise_total
     - 30.28 uVrms
     - fs_cold_low
     - 40.72 uVrms
     - fs_hot_high, 125 C, 3.63 V

Figures past a limit
--------------------

No figure lay past its limit.

Conditions without a figure
---------------------------

Every bench gave its figures at every condition.
