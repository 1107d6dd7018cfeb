.. written by python -m almar montecarlo

Mismatch samples
================

Sign-off draws the mismatch samples of a row at the typical corner only. Here the op bench, the amplifier as a unity-gain differential buffer at rest, was simulated on the schematic over 500 mismatch samples at tt and 40 samples at each of ss_hot_low and fs_hot_high. The samples of each corner were judged against the rows output_cm_error_mismatch (-20 to 20 mV, every sample) and offset_sigma (sigma at most 3 mV), with the limits of the specification. A miss is reported and does not stop the run.

Run
---

The figures were made by ``python -m almar montecarlo --jobs 6`` at commit b9f669d on 2026-12-25. It ran signoff sim once for each corner, one after the other, with seed 0, and each sample drew its mismatch with an ngspice seed of its own.

::

   signoff sim signoff/amplifier.toml op --schematic --corner tt --samples 500 --seed 0 --out build/montecarlo/tt -j 6
   signoff sim signoff/amplifier.toml op --schematic --corner ss_hot_low --samples 40 --seed 0 --out build/montecarlo/ss_hot_low -j 6
   signoff sim signoff/amplifier.toml op --schematic --corner fs_hot_high --samples 40 --seed 0 --out build/montecarlo/fs_hot_high -j 6

Results
-------

tt
~~

Process tt, 3.3 V, 27 C, resistors nominal and capacitors nominal, 500 samples.

.. list-table::
   :header-rows: 1
   :widths: 18 11 11 11 12 24 9

   * - Figure
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
     - Row
     - Verdict
   * - ``offset_mv``
     - 0.02
     - 2.18
     - -7.15
     - 5.51
     - offset_sigma
     - met
   * - ``vocm_error_mv``
     - -3.21
     - 5.18
     - -18.60
     - 12.50
     - output_cm_error_mismatch
     - met

Every sample met output_cm_error_mismatch. The nearest to a limit was sample 195 at -18.60 mV, 1.40 mV inside it. The sigma of offset_mv, 2.18 mV, met offset_sigma (sigma at most 3 mV).

ss_hot_low
~~~~~~~~~~

Process ss, 2.97 V, 125 C, resistors high and capacitors high, 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 18 11 11 11 12 24 9

   * - Figure
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
     - Row
     - Verdict
   * - ``offset_mv``
     - -0.85
     - 2.33
     - -7.33
     - 3.47
     - offset_sigma
     - met
   * - ``vocm_error_mv``
     - -5.68
     - 5.95
     - -19.24
     - 8.22
     - output_cm_error_mismatch
     - met

Every sample met output_cm_error_mismatch. The nearest to a limit was sample 34 at -19.24 mV, 0.76 mV inside it. The sigma of offset_mv, 2.33 mV, met offset_sigma (sigma at most 3 mV).

fs_hot_high
~~~~~~~~~~~

Process fs, 3.63 V, 125 C, resistors low and capacitors high, 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 18 11 11 11 12 24 9

   * - Figure
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
     - Row
     - Verdict
   * - ``offset_mv``
     - -0.84
     - 2.31
     - -7.26
     - 3.44
     - offset_sigma
     - met
   * - ``vocm_error_mv``
     - -2.29
     - 5.92
     - -15.57
     - 11.73
     - output_cm_error_mismatch
     - met

Every sample met output_cm_error_mismatch. The nearest to a limit was sample 34 at -15.57 mV, 4.43 mV inside it. The sigma of offset_mv, 2.31 mV, met offset_sigma (sigma at most 3 mV).

Distributions
-------------

Each histogram gives the share of a corner's samples in each bin, so that tt with 500 samples compares with the corners of fewer. The dashed lines are the limits of a row that every sample must meet.

.. image:: montecarlo_offset.svg
   :alt: histograms of offset_mv at tt, ss_hot_low, fs_hot_high

.. image:: montecarlo_cm_error.svg
   :alt: histograms of vocm_error_mv at tt, ss_hot_low, fs_hot_high
