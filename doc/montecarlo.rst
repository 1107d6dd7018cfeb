.. written by python -m almar montecarlo

Mismatch samples
================

Sign-off draws the mismatch samples of a row at the typical corner only. Here the op bench, the amplifier as a unity-gain differential buffer at rest, was simulated on the schematic over 500 samples at tt and 40 samples at each of ss_hot_low and fs_hot_high. The supply and common-mode rejection benches psrr and cmrr were simulated over 40 samples at each of ss_hot_low and fs_hot_high. The samples of each corner were judged against the rows output_cm_error_mismatch (-20 to 20 mV, every sample), offset_sigma (sigma at most 3 mV), psrr_differential (at least 50 dB, every sample) and cmrr (at least 50 dB, every sample), with the limits of the specification. A miss is reported and does not stop the run.

Run
---

The figures were made by ``python -m almar montecarlo --jobs 4`` at commit 2cbff14 on 2026-12-25. It ran signoff sim once for each corner, one after the other, with seed 0, and each sample drew its mismatch with an ngspice seed of its own.

::

   signoff sim signoff/amplifier.toml op --schematic --corner tt --samples 500 --seed 0 --out build/montecarlo/tt -j 4
   signoff sim signoff/amplifier.toml op psrr cmrr --schematic --corner ss_hot_low --samples 40 --seed 0 --out build/montecarlo/ss_hot_low -j 4
   signoff sim signoff/amplifier.toml op psrr cmrr --schematic --corner fs_hot_high --samples 40 --seed 0 --out build/montecarlo/fs_hot_high -j 4

Results
-------

tt
~~

Process tt, 3.3 V, 27 C, resistors nominal and capacitors nominal, 500 samples of op.

.. list-table::
   :header-rows: 1
   :widths: 22 7 9 9 9 10 24 9

   * - Figure
     - Unit
     - Mean
     - Sigma
     - Least
     - Greatest
     - Row
     - Verdict
   * - ``op.offset_mv``
     - mV
     - -0.05
     - 2.24
     - -9.45
     - 6.13
     - offset_sigma
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -3.20
     - 5.16
     - -18.50
     - 12.47
     - output_cm_error_mismatch
     - met

Every sample met output_cm_error_mismatch. The nearest to a limit was sample 195 at -18.50 mV, 1.50 mV inside it. The sigma of offset_mv, 2.24 mV, met offset_sigma (sigma at most 3 mV).

ss_hot_low
~~~~~~~~~~

Process ss, 2.97 V, 125 C, resistors high and capacitors high, 40 samples of op and psrr and cmrr.

.. list-table::
   :header-rows: 1
   :widths: 22 7 9 9 9 10 24 9

   * - Figure
     - Unit
     - Mean
     - Sigma
     - Least
     - Greatest
     - Row
     - Verdict
   * - ``op.offset_mv``
     - mV
     - -0.94
     - 2.50
     - -9.64
     - 3.80
     - offset_sigma
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -5.64
     - 5.92
     - -19.13
     - 8.18
     - output_cm_error_mismatch
     - met
   * - ``psrr.diff_db``
     - dB
     - 84.81
     - 8.78
     - 73.63
     - 111.86
     - psrr_differential
     - met
   * - ``cmrr.cmrr_db``
     - dB
     - 84.48
     - 9.39
     - 72.62
     - 112.69
     - cmrr
     - met

Every sample met output_cm_error_mismatch. The nearest to a limit was sample 34 at -19.13 mV, 0.87 mV inside it. The sigma of offset_mv, 2.50 mV, met offset_sigma (sigma at most 3 mV). Every sample met psrr_differential. The nearest to a limit was sample 29 at 73.63 dB, 23.63 dB inside it. Every sample met cmrr. The nearest to a limit was sample 29 at 72.62 dB, 22.62 dB inside it.

fs_hot_high
~~~~~~~~~~~

Process fs, 3.63 V, 125 C, resistors low and capacitors high, 40 samples of op and psrr and cmrr.

.. list-table::
   :header-rows: 1
   :widths: 22 7 9 9 9 10 24 9

   * - Figure
     - Unit
     - Mean
     - Sigma
     - Least
     - Greatest
     - Row
     - Verdict
   * - ``op.offset_mv``
     - mV
     - -0.94
     - 2.51
     - -9.67
     - 3.80
     - offset_sigma
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -2.28
     - 5.88
     - -15.49
     - 11.66
     - output_cm_error_mismatch
     - met
   * - ``psrr.diff_db``
     - dB
     - 85.93
     - 9.02
     - 74.62
     - 110.32
     - psrr_differential
     - met
   * - ``cmrr.cmrr_db``
     - dB
     - 84.26
     - 11.41
     - 71.66
     - 125.73
     - cmrr
     - met

Every sample met output_cm_error_mismatch. The nearest to a limit was sample 34 at -15.49 mV, 4.51 mV inside it. The sigma of offset_mv, 2.51 mV, met offset_sigma (sigma at most 3 mV). Every sample met psrr_differential. The nearest to a limit was sample 29 at 74.62 dB, 24.62 dB inside it. Every sample met cmrr. The nearest to a limit was sample 29 at 71.66 dB, 21.66 dB inside it.

Distributions
-------------

Each histogram gives the share of a corner's op samples in each bin, so that tt with 500 samples compares with the corners of fewer. The dashed lines are the limits of a row that every sample must meet.

.. image:: montecarlo_offset.svg
   :alt: histograms of offset_mv at tt, ss_hot_low, fs_hot_high

.. image:: montecarlo_cm_error.svg
   :alt: histograms of vocm_error_mv at tt, ss_hot_low, fs_hot_high
