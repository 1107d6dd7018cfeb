.. written by python -m almar montecarlo

Mismatch samples
================

Sign-off draws the mismatch samples of a row at the typical corner only. Here the op bench, the amplifier as a unity-gain differential buffer at rest, was simulated on the schematic over 500 samples at tt and 40 samples at each of ss_hot_low and fs_hot_high. The supply and common-mode rejection benches psrr and cmrr were simulated over 40 samples at each of ss_hot_low and fs_hot_high. The samples of each corner were judged against the rows output_cm_error_mismatch (-20 to 20 mV, every sample), offset_sigma (sigma at most 3 mV), psrr_differential (at least 50 dB, every sample) and cmrr (at least 50 dB, every sample), with the limits of the specification. A miss is reported and does not stop the run.

Run
---

The figures were made by ``python -m almar montecarlo --jobs 4`` at commit 508be5e on 2026-12-25. It ran signoff sim once for each corner, one after the other, with seed 0, and each sample drew its mismatch with an ngspice seed of its own.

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
     - -0.06
     - 2.27
     - -6.89
     - 6.86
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

Every sample met output_cm_error_mismatch. The nearest to a limit was sample 195 at -18.50 mV, 1.50 mV inside it. The sigma of offset_mv, 2.27 mV, met offset_sigma (sigma at most 3 mV).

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
     - -0.96
     - 2.30
     - -6.96
     - 3.57
     - offset_sigma
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -5.65
     - 5.91
     - -19.12
     - 8.16
     - output_cm_error_mismatch
     - met
   * - ``psrr.diff_db``
     - dB
     - 84.96
     - 9.39
     - 73.58
     - 120.21
     - psrr_differential
     - met
   * - ``cmrr.cmrr_db``
     - dB
     - 84.44
     - 9.29
     - 72.64
     - 111.09
     - cmrr
     - met

Every sample met output_cm_error_mismatch. The nearest to a limit was sample 34 at -19.12 mV, 0.88 mV inside it. The sigma of offset_mv, 2.30 mV, met offset_sigma (sigma at most 3 mV). Every sample met psrr_differential. The nearest to a limit was sample 29 at 73.58 dB, 23.58 dB inside it. Every sample met cmrr. The nearest to a limit was sample 29 at 72.64 dB, 22.64 dB inside it.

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
     - -0.96
     - 2.31
     - -6.97
     - 3.58
     - offset_sigma
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -2.28
     - 5.88
     - -15.48
     - 11.64
     - output_cm_error_mismatch
     - met
   * - ``psrr.diff_db``
     - dB
     - 86.26
     - 10.26
     - 74.61
     - 127.30
     - psrr_differential
     - met
   * - ``cmrr.cmrr_db``
     - dB
     - 84.08
     - 10.80
     - 71.69
     - 119.81
     - cmrr
     - met

Every sample met output_cm_error_mismatch. The nearest to a limit was sample 34 at -15.48 mV, 4.52 mV inside it. The sigma of offset_mv, 2.31 mV, met offset_sigma (sigma at most 3 mV). Every sample met psrr_differential. The nearest to a limit was sample 29 at 74.61 dB, 24.61 dB inside it. Every sample met cmrr. The nearest to a limit was sample 29 at 71.69 dB, 21.69 dB inside it.

Distributions
-------------

Each histogram gives the share of a corner's op samples in each bin, so that tt with 500 samples compares with the corners of fewer. The dashed lines are the limits of a row that every sample must meet.

.. image:: montecarlo_offset.svg
   :alt: histograms of offset_mv at tt, ss_hot_low, fs_hot_high

.. image:: montecarlo_cm_error.svg
   :alt: histograms of vocm_error_mv at tt, ss_hot_low, fs_hot_high
