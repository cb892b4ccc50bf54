Summer bench
============

The summer bench holds the data slicer's end-of-integration common mode to its target after the
integrator bias calibration, for the row ``integrator_cm``. ``python3 -m quoinrx.summer_bench
--corner ss --rate 8`` runs it by hand into ``build/summer/ss``. Under signoff it reads
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, writes into ``$SIGNOFF_DIR``, and runs once for each
rate of the row, which signoff passes as ``SIGNOFF_RATE`` (16 or 8). The bench exits non-zero when
a deck fails, a figure is missing or garbled, L1 leaves a decision unresolved, or a case's applied
code is not the rounded mean of its two searches.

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
     - The replica behind cal_chopper, on rx_term and the CTLE with the far end at 0.45 V. Each
       case sets its mismatch with ``delvtrand`` and runs cal_integrator's four-step search from
       code 8 once with chop low and once with chop high. The mean of the two codes, rounded half
       up as in ``rtl/cal_integrator.sv``, is the case's bias code.
   * - 2
     - ``benches/summer_common_mode.sp``
     - Three data slicers at threshold codes 0, +63 and -63, their inputs at the CTLE's output
       common mode of the corner, run once at each bias code that step 1 found. Each end common
       mode is read at the zero slicer's local integ edge and compared with vref.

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
input. A case costs eight transients of about 6 CPU seconds each at tt, and each bias code costs
one run of the three slicers of about 15 seconds. Two seeds beside the forced cases therefore fit
in about 4 CPU minutes for a corner and rate, where four seeds would take about 5.5 at ss.

Results
-------

Schematic figures of ``signoff sim signoff/quoinrx.toml summer --corner X -j 1 --at rate=R``, on
commit 6ff965e, with the CPU minutes of the whole command. The codes are those of
``plus_3_sigma``, ``minus_3_sigma``, ``seed_1`` and ``seed_2``.

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 18 14 24

   * - Corner
     - GBd
     - Bias codes
     - ``cm_error_mv``
     - ``limit_hits``
     - CPU minutes
   * - tt
     - 16
     - 4, 4, 4, 5
     - 20.15
     - 0
     - 2.5
   * - tt
     - 8
     - 6, 6, 6, 6
     - 2.41
     - 0
     - 1.9
   * - ss
     - 16
     - 6, 6, 6, 6
     - 24.15
     - 0
     - 3.7
   * - ss
     - 8
     - 9, 9, 9, 8
     - 15.60
     - 2
     - 3.2
   * - ff
     - 16
     - 3, 3, 2, 3
     - 14.69
     - 2
     - 2.7
   * - ff
     - 8
     - 3, 3, 3, 3
     - 7.65
     - 2
     - 3.0

Each forced case ends one of its searches at a code limit at ss at 8 GBd and at ff at both rates,
and cal_integrator raises its limit flag there. At ss at 8 GBd that search stops at code 15 and
the mean comes out at 9, against 8 and 9 for the seeds. At ff it stops at code 0, and at 16 GBd
the mean of 3 leaves 14.69 mV where the code 2 of ``seed_1`` leaves 8.07 mV.
