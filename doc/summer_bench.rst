Summer bench
============

The summer bench holds the data slicer's end-of-integration common mode to its target after the
integrator bias calibration, for the row ``integrator_cm``. ``python3 -m quoinrx.summer_bench
--corner ss --rate 8`` runs it by hand into ``build/summer/ss``. Under signoff it reads
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, writes into ``$SIGNOFF_DIR``, and runs once for each
rate of the row, which signoff passes as ``SIGNOFF_RATE`` (16 or 8). The bench exits non-zero when
a deck fails, a figure is missing or garbled, L1 leaves a decision unresolved, a case's applied
code is not the rounded mean of its two searches, or an end common mode has not settled.

Flow
----

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Step
     - Deck
     - Work
   * - 1
     - ``benches/summer_calibration.sp``
     - The replica at threshold code +32 behind cal_chopper, on rx_term and the CTLE with the far
       end at 0.45 V. Each
       case sets its mismatch with ``delvtrand`` and runs cal_integrator's four-step search from
       code 8 once with chop low and once with chop high. The mean of the two codes, rounded half
       up as in ``rtl/cal_integrator.sv``, is the case's bias code.
   * - 2
     - ``benches/summer_common_mode.sp``
     - Three data slicers at threshold codes 0, +63 and -63, their inputs at the CTLE's output
       common mode of the corner, run once at each bias code that step 1 found. Each end common
       mode is read midway between the zero slicer's dumps turning on and its local reset falling,
       each at 90% of the supply, and compared with vref. It is read again 3 ps later, and the
       bench fails when any reading has moved by more than 1 mV, because integration had then not
       ended.

A step of the search takes one L1 decision, from the second integration of its transient, under
cal_integrator's rule that the tested bit stays only when more than half of the decisions read
above vref. The RTL takes 16, but in a noiseless transient they all agree. The data slicers carry
no mismatch. To first order a pair offset moves their differential output and leaves the common
mode.

Cases
-----

Mismatch is 7.07 mV sigma on each device, ``device_sigma`` in the calibration deck. It goes on
L1's input pair, on both of L1's cross-coupled pairs, and on the replica integrator's input pair.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Offsets
   * - ``plus_3_sigma``
     - L1's input devices at -15 mV (``nin_p``) and +15 mV (``nin_n``), so L1 needs its positive
       input 30 mV above the negative one to decide high
   * - ``minus_3_sigma``
     - The same with both signs swapped
   * - ``seed_1``, ``seed_2``
     - Standard normal draws of ``numpy.random.default_rng(1)`` and ``(2)`` on all eight devices,
       in the order of ``DEVICES`` in ``quoinrx/summer_bench.py``

A positive ``delvtrand`` on an NMOS input device moves L1's trip point as far toward a negative
input. With two seeds beside the forced cases, a run took 3.7 CPU minutes at ss at either rate on
commit 120e668.

Results
-------

Schematic figures of ``python3 -m quoinrx.summer_bench --corner X --rate R`` on commit 120e668. The
codes are those of ``plus_3_sigma``, ``minus_3_sigma``, ``seed_1`` and ``seed_2``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 22 22

   * - Corner
     - GBd
     - Bias codes
     - ``cm_error_mv``
     - ``limit_hits``
   * - tt
     - 16
     - 5, 5, 5, 5
     - 18.12
     - 0
   * - tt
     - 8
     - 11, 11, 11, 11
     - 11.34
     - 2
   * - ss
     - 16
     - 6, 6, 6, 6
     - 18.76
     - 0
   * - ss
     - 8
     - 11, 11, 12, 12
     - 11.55
     - 2
   * - ff
     - 16
     - 4, 4, 4, 4
     - 24.01
     - 2
   * - ff
     - 8
     - 9, 9, 9, 9
     - 25.41
     - 0

At 16 GBd the replica sits at half scale, so code 0 ends near or above vref and +-63 under it. At ss
they end 18.76 mV above and 18.13 mV under. At 8 GBd the DAC moves +-63 less, and at ff it lifts
them above code 0, which ends 25.41 mV under vref. Each forced case ends one of its
searches at a code limit at ff at 16 GBd (code 0) and at tt and ss at 8 GBd (code 15), and
cal_integrator raises its limit flag there. Every reading moved by at most 0.72 mV in the 3 ps
after it (the zero slicer at ff and 16 GBd).
