.. written by python -m almar montecarlo

Mismatch samples
================

Sign-off draws the mismatch samples of a row at the typical corner, or at the corners that the row names. Here the op bench, the amplifier as a unity-gain differential buffer at rest, was simulated on the schematic over 500 samples at each of tt, ss_hot_low, fs_hot_high and fs_hot_3v1. The supply and common-mode rejection benches psrr and cmrr were simulated over 40 samples at each of ss_hot_low and fs_hot_high. The samples of each condition were judged against the rows output_cm_error_mismatch (-20 to 20 mV, every sample), output_cm_error_sigma (sigma at most 4 mV), offset_sigma (sigma at most 3 mV), psrr_differential (at least 50 dB, every sample) and cmrr (at least 50 dB, every sample), with the limits of the specification. The output common-mode error was also judged against aims of the project's own. A miss is reported and does not stop the run.

Run
---

The figures were made by ``python -m almar montecarlo --seed 1 --jobs 5`` at commit 98ab789 on 2026-12-26. It made 6 calls of signoff sim, one after the other, with seed 1, and each sample drew its mismatch with an ngspice seed of its own. Sign-off draws its own samples with seed 0, so these are other samples.

The specification holds no corner fs_hot_3v1. The run therefore wrote ``build/montecarlo/amplifier.toml``, a configuration that includes ``signoff/amplifier.toml`` and adds fs_hot_3v1 as a corner, and ``signoff validate`` accepted that file before the first call.

::

   signoff sim signoff/amplifier.toml op --schematic --corner tt --samples 500 --seed 1 --out build/montecarlo/tt/op -j 5
   signoff sim signoff/amplifier.toml op --schematic --corner ss_hot_low --samples 500 --seed 1 --out build/montecarlo/ss_hot_low/op -j 5
   signoff sim signoff/amplifier.toml psrr cmrr --schematic --corner ss_hot_low --samples 40 --seed 1 --out build/montecarlo/ss_hot_low/psrr_cmrr -j 5
   signoff sim signoff/amplifier.toml op --schematic --corner fs_hot_high --samples 500 --seed 1 --out build/montecarlo/fs_hot_high/op -j 5
   signoff sim signoff/amplifier.toml psrr cmrr --schematic --corner fs_hot_high --samples 40 --seed 1 --out build/montecarlo/fs_hot_high/psrr_cmrr -j 5
   signoff sim build/montecarlo/amplifier.toml op --schematic --corner fs_hot_3v1 --samples 500 --seed 1 --out build/montecarlo/fs_hot_3v1/op -j 5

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
     - -0.03
     - 2.18
     - -7.28
     - 6.96
     - offset_sigma
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -1.21
     - 3.49
     - -12.61
     - 11.49
     - output_cm_error_mismatch
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -1.21
     - 3.49
     - -12.61
     - 11.49
     - output_cm_error_sigma
     - met

The sigma of offset_mv, 2.18 mV, met offset_sigma (sigma at most 3 mV). Every sample met output_cm_error_mismatch. The nearest to a limit was sample 10337 at -12.61 mV, 7.39 mV inside it. The sigma of vocm_error_mv, 3.49 mV, met output_cm_error_sigma (sigma at most 4 mV).

ss_hot_low
~~~~~~~~~~

Process ss, 2.97 V, 125 C, resistors high and capacitors high, 500 samples of op and 40 samples of psrr and cmrr.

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
     - -0.03
     - 2.22
     - -7.35
     - 7.02
     - offset_sigma
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -2.82
     - 3.68
     - -14.83
     - 10.68
     - output_cm_error_mismatch
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -2.82
     - 3.68
     - -14.83
     - 10.68
     - output_cm_error_sigma
     - met
   * - ``psrr.diff_db``
     - dB
     - 88.86
     - 9.52
     - 75.85
     - 113.28
     - psrr_differential
     - met
   * - ``cmrr.cmrr_db``
     - dB
     - 89.20
     - 9.53
     - 76.24
     - 111.15
     - cmrr
     - met

The sigma of offset_mv, 2.22 mV, met offset_sigma (sigma at most 3 mV). Every sample met output_cm_error_mismatch. The nearest to a limit was sample 10337 at -14.83 mV, 5.17 mV inside it. The sigma of vocm_error_mv, 3.68 mV, met output_cm_error_sigma (sigma at most 4 mV). Every sample met psrr_differential. The nearest to a limit was sample 10021 at 75.85 dB, 25.85 dB inside it. Every sample met cmrr. The nearest to a limit was sample 10021 at 76.24 dB, 26.24 dB inside it.

fs_hot_high
~~~~~~~~~~~

Process fs, 3.63 V, 125 C, resistors low and capacitors high, 500 samples of op and 40 samples of psrr and cmrr.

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
     - -0.03
     - 2.22
     - -7.37
     - 7.02
     - offset_sigma
     - met
   * - ``op.vocm_error_mv``
     - mV
     - 0.03
     - 3.66
     - -11.99
     - 13.43
     - output_cm_error_mismatch
     - met
   * - ``op.vocm_error_mv``
     - mV
     - 0.03
     - 3.66
     - -11.99
     - 13.43
     - output_cm_error_sigma
     - met
   * - ``psrr.diff_db``
     - dB
     - 90.02
     - 9.36
     - 77.11
     - 111.47
     - psrr_differential
     - met
   * - ``cmrr.cmrr_db``
     - dB
     - 88.01
     - 8.79
     - 75.46
     - 106.88
     - cmrr
     - met

The sigma of offset_mv, 2.22 mV, met offset_sigma (sigma at most 3 mV). Every sample met output_cm_error_mismatch. The nearest to a limit was sample 10218 at 13.43 mV, 6.57 mV inside it. The sigma of vocm_error_mv, 3.66 mV, met output_cm_error_sigma (sigma at most 4 mV). Every sample met psrr_differential. The nearest to a limit was sample 10021 at 77.11 dB, 27.11 dB inside it. Every sample met cmrr. The nearest to a limit was sample 10021 at 75.46 dB, 25.46 dB inside it.

fs_hot_3v1
~~~~~~~~~~

Process fs, 3.1 V, 125 C, resistors high and capacitors high, 500 samples of op.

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
     - -0.03
     - 2.22
     - -7.37
     - 7.03
     - offset_sigma
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -2.01
     - 3.70
     - -14.15
     - 11.59
     - output_cm_error_mismatch
     - met
   * - ``op.vocm_error_mv``
     - mV
     - -2.01
     - 3.70
     - -14.15
     - 11.59
     - output_cm_error_sigma
     - met

The sigma of offset_mv, 2.22 mV, met offset_sigma (sigma at most 3 mV). Every sample met output_cm_error_mismatch. The nearest to a limit was sample 10337 at -14.15 mV, 5.85 mV inside it. The sigma of vocm_error_mv, 3.70 mV, met output_cm_error_sigma (sigma at most 4 mV).

Output common-mode error
------------------------

Besides the rows, the op samples of ``vocm_error_mv`` at every condition are held to aims of the project's own, which gate nothing. The aim cm_error_reach keeps the limit of output_cm_error_mismatch 4 sigma from the mean, so that the row holds on any redraw of the samples.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20

   * - Aim
     - Judged
     - Limit
   * - cm_error_reach
     - ``|mean| + 4 sigma``
     - at most 20 mV
   * - cm_error_mean
     - ``|mean|``
     - at most 3 mV
   * - cm_error_sigma
     - ``sigma``
     - at most 3.4 mV

The output common-mode error at each condition, and the verdict of each aim, were these.

.. list-table::
   :header-rows: 1
   :widths: 16 9 10 10 16 14 14 14

   * - Condition
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - ``|mean| + 4 sigma`` (mV)
     - cm_error_reach
     - cm_error_mean
     - cm_error_sigma
   * - tt
     - 500
     - -1.21
     - 3.49
     - 15.18
     - met
     - met
     - missed
   * - ss_hot_low
     - 500
     - -2.82
     - 3.68
     - 17.52
     - met
     - met
     - missed
   * - fs_hot_high
     - 500
     - 0.03
     - 3.66
     - 14.67
     - met
     - met
     - missed
   * - fs_hot_3v1
     - 500
     - -2.01
     - 3.70
     - 16.82
     - met
     - met
     - missed

cm_error_reach came nearest its limit at ss_hot_low, 2.48 mV inside it. cm_error_mean came nearest its limit at ss_hot_low, 0.18 mV inside it. cm_error_sigma came nearest its limit at fs_hot_3v1, 0.30 mV past it.

These aims were missed.

.. list-table::
   :header-rows: 1
   :widths: 16 16 24 12 20

   * - Condition
     - Aim
     - Judged
     - Figure (mV)
     - Past the limit by (mV)
   * - tt
     - cm_error_sigma
     - ``sigma``
     - 3.49
     - 0.09
   * - ss_hot_low
     - cm_error_sigma
     - ``sigma``
     - 3.68
     - 0.28
   * - fs_hot_high
     - cm_error_sigma
     - ``sigma``
     - 3.66
     - 0.26
   * - fs_hot_3v1
     - cm_error_sigma
     - ``sigma``
     - 3.70
     - 0.30

Distributions
-------------

Each histogram gives the share of a condition's op samples in each bin, so that conditions of different sample counts compare. The dashed lines are the limits of a row that every sample must meet.

.. image:: montecarlo_offset.svg
   :alt: histograms of offset_mv at tt, ss_hot_low, fs_hot_high, fs_hot_3v1

.. image:: montecarlo_cm_error.svg
   :alt: histograms of vocm_error_mv at tt, ss_hot_low, fs_hot_high, fs_hot_3v1
