Monte Carlo run of the pulse bench
==================================

This page is written by ``python/montecarlo.py`` from the run of ``make montecarlo``.

The pulse bench ran at tt over 200 fixed-seed mismatch samples (``signoff sim signoff/maypulse.toml pulse --corner tt --samples 200``). Cells simulated as extracted layout: crdiff, shaper. The others are schematic. 200 samples gave every figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean
     - Sigma
     - Least
     - Greatest
   * - amp_rise_mvpp
     - 150
     - 400
     - 54.3
     - 261.3
     - 570.8
   * - amp_fall_mvpp
     - 15
     - 3.396
     - 0.349
     - 2.43
     - 4.57
   * - duration_ps
     - 100 to 220
     - 127.3
     - 2.49
     - 121.5
     - 134
   * - psd_peak_ghz
     - 4.5 to 8
     - 5.852
     - 0.0674
     - 5.698
     - 6.062
   * - function_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - lobe_ratio
     - none
     - 0.4833
     - 0.00767
     - 0.467
     - 0.504

Failing samples
---------------

None.
