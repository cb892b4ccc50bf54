Crossed corners
===============

The locked corners pair each process with one end of the supply, temperature and passive spread:
ss with 0.665 V, 105 °C and passives at +15%, ff with 0.735 V, 0 °C and passives at -15%. A block
can fail in a pairing that they leave out, for example a slow device that is cold, a fast device
at low supply and high temperature, or passives that move against the process. The crossings below
stay inside the specification's supply, temperature and passive ranges and are run outside CI, each
on the shortest bench of every leaf block. The far end's common mode is crossed as well, at tt,
to both ends of the 0.40 to 0.50 V operating range (quoinrx architecture, Blocks).

Crossings
---------

The crossings are named in ``benches/crossings.toml``. ss with passives at +15% is the locked ss
corner, so only its -15% case is a crossing.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 20 20

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (°C)
     - res_scale and cap_scale
     - Far end's common mode (V)
   * - ``ss_cold``
     - ss
     - 0.665
     - 0
     - 1.15
     - 0.45
   * - ``ff_hot_low_supply``
     - ff
     - 0.665
     - 105
     - 0.85
     - 0.45
   * - ``tt_passives_high``
     - tt
     - 0.70
     - 25
     - 1.15
     - 0.45
   * - ``tt_passives_low``
     - tt
     - 0.70
     - 25
     - 0.85
     - 0.45
   * - ``ss_passives_low``
     - ss
     - 0.665
     - 105
     - 0.85
     - 0.45
   * - ``far_cm_low``
     - tt
     - 0.70
     - 25
     - 1.0
     - 0.40
   * - ``far_cm_high``
     - tt
     - 0.70
     - 25
     - 1.0
     - 0.50

Running
-------

``make corners`` runs every case of the set in turn. The cases below took 135 CPU minutes in
all, most of it in the backend bench (11 to 13 minutes a crossing) and the table bench (6 to 8).
Each case writes its log and ``figures.txt`` into ``build/corners/<bench>/<crossing>``, and the
command exits non-zero when any case fails. One case runs with
``python3 -m quoinrx.crossings --crossing ss_cold --bench slicer_dac``, which runs the calibration
bench first, and any deck with ``python3 -m quoinrx.spice benches/ctle_ac.sp --crossing far_cm_low``.

A crossing replaces the corner's header with its own process, vdd, temperature, res_scale and
cap_scale. A crossing with a far end's common mode sets the deck's ``.param far_cm`` line, which
every bench with rx_term and the CTLE behind a far end now carries at its default of 0.45 V, and a
deck without that line is refused. The table and window benches run at the bias code that
``benches/bias_calibration.sp`` finds at the same crossing, as the model bench runs them at a
corner, and fail when the calibration gives no code.

Benches
-------

Each leaf block of the netlist is run on the shortest bench of ``BLOCK_BENCHES`` that exercises it
and prints the figures a review checks. cal_chopper and latch_delay sit only in the replica, which
no bench of ``BLOCK_BENCHES`` holds, so they run on ``benches/replica.sp``. The limits are the
specification's where it has one, and otherwise the block's budget in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Leaf blocks
     - Bench
     - Figures and limits
   * - bias
     - ``bias``
     - Largest step of the integrator line over the 16 codes at most 6% of nominal at both rates.
       The rate bit leaves the integrator line alone (ratio 1).
   * - rx_term
     - ``rx_term_trim``
     - Termination at 10 MHz 100 ohm ±15%. With the far end sending, the CTLE input during trim
       within 0.5 mV of vcm.
   * - ctle
     - ``ctle_ac``
     - Peaking at codes 0 and 7, which the specification spans from 0 to 6 dB at 8 GHz. Bandwidth
       at code 0 at least 10 GHz. At most 4 mW. Gain at 8 GHz within 1 dB of gm RL.
   * - integrator
     - ``bias_calibration``
     - The bias code found, off the code limits 0 and 15. End common mode at that code within
       40 mV of vref (the specification's row).
   * - threshold_dac
     - ``slicer_dac``
     - Every point bracketed within 0.2 mV. Thresholds at +63 and -63 reach the outer level plus
       30 mV of the locked corner of the same process at 16 GBd (186.3 mV at tt, 175.1 mV at ss,
       175.5 mV at ff, from the logic cases). Slope at ±41 within 10% of the slope at zero.
   * - sample_hold, strongarm, sr_latch, clock_buffer
     - ``slicer_window``
     - +1 mV and -1 mV decided right. The StrongARM at full swing within 40 ps of the latch clock,
       and the reset opened after it (window margin at least 0). Reset window at least 25 ps.
       Tracking moves the latch input by under 1 mV. Droop under 1 mV. The integrator reset within
       5 mV 25 ps after it opens.
   * - thermometer_decoder, demux_1to4, clock_divider
     - ``backend``
     - Every one of the 128 symbols recovered in the word. Capture and word setup and hold
       positive.
   * - cal_chopper, latch_delay
     - ``replica``
     - The comparator's decision changes once over the 16 bias codes, and the chopper inverts it
       at the decision code and the code above.

Results
-------

Every case ran with ``python3 -m quoinrx.crossings --crossing <crossing> --bench <bench>`` on the
commit named in its row, all on the netlist of commit c296fb9. The commits differ only in the
benches' far-end parameter and in the calibration bench's stepping option, and the codes and end
common modes of the calibration bench agree between them. All figures are schematic figures. A
refused case is one whose log the bench runner rejects, and its figures are not taken.

.. list-table::
   :header-rows: 1
   :widths: 14 16 8 46 16

   * - Bench
     - Crossing
     - Commit
     - Figures
     - Result
   * - ``bias``
     - ``ss_cold``
     - ee0b644
     - refused, a singular matrix in source stepping
     - missed (no figures taken)
   * - ``bias``
     - ``ff_hot_low_supply``
     - ee0b644
     - largest step 5.57% (16 GBd), 5.57% (8 GBd), rate ratio 1.000
     - met
   * - ``bias``
     - ``tt_passives_high``
     - 750ce3f
     - largest step 5.59% (16 GBd), 5.59% (8 GBd), rate ratio 1.000
     - met
   * - ``bias``
     - ``tt_passives_low``
     - 750ce3f
     - largest step 5.59% (16 GBd), 5.59% (8 GBd), rate ratio 1.000
     - met
   * - ``bias``
     - ``ss_passives_low``
     - ee0b644
     - largest step 5.52% (16 GBd), 5.52% (8 GBd), rate ratio 1.000
     - met
   * - ``rx_term_trim``
     - ``ss_cold``
     - ee0b644
     - 115.0 ohm, trim residual 6.2e-05 mV
     - met
   * - ``rx_term_trim``
     - ``ff_hot_low_supply``
     - ee0b644
     - 84.9999 ohm, trim residual 0.0054 mV
     - missed (termination 84.9999 ohm)
   * - ``rx_term_trim``
     - ``tt_passives_high``
     - 750ce3f
     - 115.0 ohm, trim residual 5.9e-05 mV
     - met
   * - ``rx_term_trim``
     - ``tt_passives_low``
     - 750ce3f
     - 85.0 ohm, trim residual 5.8e-05 mV
     - met
   * - ``rx_term_trim``
     - ``ss_passives_low``
     - ee0b644
     - 85.0 ohm, trim residual 0.006 mV
     - met
   * - ``rx_term_trim``
     - ``far_cm_low``
     - 750ce3f
     - 100.0 ohm, trim residual 4.7e-05 mV
     - met
   * - ``rx_term_trim``
     - ``far_cm_high``
     - 750ce3f
     - 100.0 ohm, trim residual 0.00015 mV
     - met
   * - ``ctle_ac``
     - ``ss_cold``
     - ee0b644
     - peaking -0.32 to 5.49 dB, bandwidth 22.4 GHz, 2.17 mW, 2.17 dB under gm RL
     - missed (peaking 5.49 dB, 2.17 dB under gm RL)
   * - ``ctle_ac``
     - ``ff_hot_low_supply``
     - ee0b644
     - peaking 0.03 to 6.02 dB, bandwidth 34.1 GHz, 2.62 mW, 2.29 dB under gm RL
     - missed (2.29 dB under gm RL)
   * - ``ctle_ac``
     - ``tt_passives_high``
     - 750ce3f
     - peaking -0.22 to 6.53 dB, bandwidth 22.5 GHz, 2.54 mW, 2.21 dB under gm RL
     - missed (2.21 dB under gm RL)
   * - ``ctle_ac``
     - ``tt_passives_low``
     - 750ce3f
     - peaking 0.03 to 5.54 dB, bandwidth 35.0 GHz, 2.55 mW, 2.18 dB under gm RL
     - missed (peaking 5.54 dB, 2.18 dB under gm RL)
   * - ``ctle_ac``
     - ``ss_passives_low``
     - ee0b644
     - peaking -0.08 to 4.35 dB, bandwidth 35.1 GHz, 2.17 mW, 1.79 dB under gm RL
     - missed (peaking 4.35 dB, 1.79 dB under gm RL)
   * - ``ctle_ac``
     - ``far_cm_low``
     - 750ce3f
     - peaking -0.10 to 5.17 dB, bandwidth 27.2 GHz, 2.20 mW, 2.02 dB under gm RL
     - missed (peaking 5.17 dB, 2.02 dB under gm RL)
   * - ``ctle_ac``
     - ``far_cm_high``
     - 750ce3f
     - peaking -0.03 to 7.07 dB, bandwidth 28.1 GHz, 2.80 mW, 2.15 dB under gm RL
     - missed (2.15 dB under gm RL)
   * - ``bias_calibration``
     - ``ss_cold``
     - 16cf0d4
     - code 8, end common mode 1.83 mV from vref
     - met
   * - ``bias_calibration``
     - ``ff_hot_low_supply``
     - 16cf0d4
     - code 1, end common mode 1.64 mV from vref
     - met
   * - ``bias_calibration``
     - ``tt_passives_high``
     - 16cf0d4
     - code 6, end common mode 7.32 mV from vref
     - met
   * - ``bias_calibration``
     - ``tt_passives_low``
     - 16cf0d4
     - code 2, end common mode 6.87 mV from vref
     - met
   * - ``bias_calibration``
     - ``ss_passives_low``
     - 16cf0d4
     - code 2, end common mode 3.71 mV from vref
     - met
   * - ``bias_calibration``
     - ``far_cm_low``
     - 16cf0d4
     - code 4, end common mode 5.33 mV from vref
     - met
   * - ``bias_calibration``
     - ``far_cm_high``
     - 16cf0d4
     - code 4, end common mode 7.92 mV from vref
     - met
   * - ``slicer_dac``
     - ``ss_cold``
     - ee0b644
     - code 8, +63 172.4 mV, -63 -172.0 mV, slope ratios 0.954 and 0.952, bracket 0.180 mV
     - missed (range 3.0 mV short)
   * - ``slicer_dac``
     - ``ff_hot_low_supply``
     - ee0b644
     - code 1, +63 239.6 mV, -63 -239.2 mV, slope ratios 1.041 and 1.040, bracket 0.153 mV
     - met
   * - ``slicer_dac``
     - ``tt_passives_high``
     - 750ce3f
     - code 6, +63 197.1 mV, -63 -196.7 mV, slope ratios 0.971 and 0.969, bracket 0.182 mV
     - met
   * - ``slicer_dac``
     - ``tt_passives_low``
     - 750ce3f
     - code 2, +63 218.4 mV, -63 -218.1 mV, slope ratios 1.046 and 1.047, bracket 0.184 mV
     - met
   * - ``slicer_dac``
     - ``ss_passives_low``
     - ee0b644
     - code 2, +63 222.2 mV, -63 -221.7 mV, slope ratios 1.001 and 1.000, bracket 0.153 mV
     - met
   * - ``slicer_dac``
     - ``far_cm_low``
     - 750ce3f
     - code 4, +63 210.2 mV, -63 -210.0 mV, slope ratios 1.008 and 1.006, bracket 0.193 mV
     - met
   * - ``slicer_dac``
     - ``far_cm_high``
     - 16cf0d4
     - code 4, +63 201.1 mV, -63 -200.7 mV, slope ratios 0.993 and 0.992, bracket 0.199 mV
     - met
   * - ``slicer_window``
     - ``ss_cold``
     - ee0b644
     - code 8, decisions right, full swing 26.1 ps, reset after 28.6 ps (margin 2.49 ps), window 33.0 ps, tracking 4.6e-05 mV, droop 0.17 mV, reset error 11.3 mV
     - missed (reset 11.3 mV)
   * - ``slicer_window``
     - ``ff_hot_low_supply``
     - ee0b644
     - code 1, decisions right, full swing 26.4 ps, reset after 23.2 ps (margin -3.26 ps), window 38.4 ps, tracking 0.0076 mV, droop 4.60 mV, reset error 2.9 mV
     - missed (margin -3.26 ps, droop 4.60 mV)
   * - ``slicer_window``
     - ``tt_passives_high``
     - 750ce3f
     - code 6, decisions right, full swing 22.6 ps, reset after 23.8 ps (margin 1.17 ps), window 37.9 ps, tracking 0.00018 mV, droop 0.41 mV, reset error 4.3 mV
     - met
   * - ``slicer_window``
     - ``tt_passives_low``
     - 750ce3f
     - code 2, decisions right, full swing 22.0 ps, reset after 23.8 ps (margin 1.75 ps), window 37.9 ps, tracking 0.00029 mV, droop 0.70 mV, reset error 2.4 mV
     - met
   * - ``slicer_window``
     - ``ss_passives_low``
     - ee0b644
     - code 2, decisions right, full swing 31.8 ps, reset after 31.0 ps (margin -0.80 ps), window 30.3 ps, tracking 0.0072 mV, droop 2.05 mV, reset error 16.4 mV
     - missed (margin -0.80 ps, droop 2.05 mV, reset 16.4 mV)
   * - ``backend``
     - ``ss_cold``
     - 750ce3f
     - 128 of 128 symbols, capture setup 25.2 ps and hold 54.4 ps, word setup 207 ps and hold 232 ps
     - met
   * - ``backend``
     - ``ff_hot_low_supply``
     - 750ce3f
     - 128 of 128 symbols, capture setup 25.6 ps and hold 58.0 ps, word setup 202 ps and hold 237 ps
     - met
   * - ``backend``
     - ``tt_passives_high``
     - 750ce3f
     - 128 of 128 symbols, capture setup 25.4 ps and hold 57.7 ps, word setup 203 ps and hold 236 ps
     - met
   * - ``backend``
     - ``tt_passives_low``
     - 750ce3f
     - 128 of 128 symbols, capture setup 25.4 ps and hold 57.7 ps, word setup 203 ps and hold 236 ps
     - met
   * - ``backend``
     - ``ss_passives_low``
     - 750ce3f
     - 128 of 128 symbols, capture setup 25.7 ps and hold 52.3 ps, word setup 210 ps and hold 229 ps
     - met
   * - ``replica``
     - ``ss_cold``
     - 750ce3f
     - decision code 7, 1 change, chopper inverts
     - met
   * - ``replica``
     - ``ff_hot_low_supply``
     - 750ce3f
     - decision code 1, 1 change, chopper inverts
     - met
   * - ``replica``
     - ``tt_passives_high``
     - 750ce3f
     - decision code 6, 1 change, chopper inverts
     - met
   * - ``replica``
     - ``tt_passives_low``
     - 750ce3f
     - decision code 2, 1 change, chopper inverts
     - met
   * - ``replica``
     - ``ss_passives_low``
     - 750ce3f
     - decision code 1, 1 change, chopper inverts
     - met
   * - ``replica``
     - ``far_cm_low``
     - 750ce3f
     - decision code 4, 1 change, chopper inverts
     - met
   * - ``replica``
     - ``far_cm_high``
     - 750ce3f
     - decision code 4, 1 change, chopper inverts
     - met

At the locked corners, for comparison, ``benches/slicer_window.sp`` at the calibrated bias codes
(4 at tt, 6 at ss, 2 at ff) on commit 750ce3f gives a window margin of 1.45, -1.42 and 1.44 ps, a
droop of 0.53, 1.36 and 1.07 mV and a reset error of 3.2, 24.4 and 0.8 mV.

The clock buffer's and the sample-and-hold's own benches were also run at the crossings that stress
them most, with ``python3 -m quoinrx.spice benches/<bench>.sp --crossing <crossing>`` on commit
16cf0d4. Their limits are a duty-cycle error and a half-to-half skew of at most 2 ps, a reset
window of at least 25 ps and at most 3 mW, and for the sample-and-hold a memory under 10 mV a volt
with pedestal and droop under 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 14 16 54 16

   * - Bench
     - Crossing
     - Figures
     - Result
   * - ``clock_buffer``
     - ``ss_cold``
     - duty-cycle error -0.18 ps, skew 0.001 ps, reset window 33.0 ps, 0.53 mW
     - met
   * - ``clock_buffer``
     - ``ff_hot_low_supply``
     - duty-cycle error -0.13 ps, skew 0.001 ps, reset window 38.4 ps, 0.69 mW
     - met
   * - ``sample_hold``
     - ``ff_hot_low_supply``
     - memory 0.05 mV a volt, pedestal 10.1 mV, droop 7.67 mV, settling error 0.17 mV
     - missed (pedestal, droop)

Findings
--------

Threshold DAC range at ss and 0 °C
   The table reaches 172.4 mV at +63 and -172.0 mV at -63, 2.7 and 3.0 mV short of the 175.1 mV
   that the ss outer level plus 30 mV needs, against 202.9 mV at the locked ss corner (design
   review, R18). The DAC line at bias code 8 is the same as at the locked ss corner (12.7 against
   12.8 µA a fin in the log of ``benches/bias.sp``), but the calibration takes code 8 at 0 °C
   against 6 at 105 °C, so the pair runs at more current and a higher gm, and the LSB falls to
   2.73 mV. The outer level at this crossing is not known, because the model runs only at the
   locked corners. The range is the subject of four recorded attempts (design failures) and is not
   changed here.

Reset window at ff, 105 °C and 0.665 V
   The reset opens 23.2 ps after the latch clock, 3.26 ps before the StrongARM reaches full swing
   (26.4 ps), against 1.44 ps after it at the locked ff corner. From the locked ff corner the
   StrongARM slows by 8.3 ps at 0.665 V and 105 °C, and the clock buffer's delay to the reset by
   only 3.7 ps. With passives at -15% at ss the
   margin is -0.80 ps, against -1.42 ps at the locked ss corner. Both decisions of ±1 mV are right
   in every case. This is the window case of design review R14, which is pending.

Hold droop
   The held 200 mV symbol droops by 4.60 mV at ff, 105 °C and 0.665 V and by 2.05 mV at ss with
   passives at -15%, against 1 mV. The slvt passgate leaks most at ff and 105 °C, and the hold
   capacitor is 15% smaller there. The sample-and-hold bench gives 7.67 mV of droop and 10.1 mV of
   pedestal at that crossing, against 2.85 and 8.46 mV at the locked ff corner
   (``make bench DECK=benches/sample_hold.sp CORNER=ff`` on commit 16cf0d4). The locked ss and ff
   corners already miss both limits, and the sample-and-hold budget stands on the pending list.

Integrator reset
   25 ps after the reset opens, the integrator is 11.3 mV (ss, 0 °C) and 16.4 mV (ss, passives
   at -15%) from the supply, against 5 mV. The locked ss corner gives 24.4 mV on the same bench,
   so the crossings are no worse. The reset budget stands on the pending list.

CTLE peaking and gain
   The peaking at code 7 is 5.49 dB at ss and 0 °C, 5.54 dB at tt with passives at -15% and
   4.35 dB at ss with passives at -15%, under the 6 dB that the specification's range reaches, as
   at the locked ss corner (4.99 dB, design review R9). The far end's common mode moves the CTLE's
   tail and with it the peaking at tt, from 5.17 dB at 0.40 V to 7.07 dB at 0.50 V, and the
   output common mode from 0.575 to 0.540 V. The gain at 8 GHz lies 1.79 to 2.29 dB under gm RL
   in every case, as at the locked corners (design review DR2).

Termination at the passive limit
   With resistors at -15% the termination sits at the 85 ohm limit by construction. The bench
   reads 84.9999 ohm at ff, 105 °C and 0.665 V, 0.0001 ohm under the limit, and 85.0 ohm at the
   other two crossings with passives at -15%.

Refused runs
   ``benches/bias.sp`` at ss and 0 °C prints every figure within its limits (largest step 5.52%),
   but source stepping passed a singular matrix on the bench's own 10-fin load of the CTLE line
   during the code sweep, and the runner refuses the log. The bias block is not at fault, and the
   bench is unchanged. ``benches/bias_calibration.sp`` with the far end at 0.50 V met a singular
   matrix in gmin stepping on the bias block's start-up device. The bench now uses source
   stepping alone, as the replica and bias benches do, which gives the same codes and end common
   modes at tt, ss and ff (within 0.012 mV), and its cases were run again on commit 16cf0d4.

Replica decision code
   The replica's comparator decides one code below the calibration bench at two crossings, 7
   against 8 at ss and 0 °C and 1 against 2 at ss with passives at -15%, while the two agree at
   the locked corners and the other crossings. One code moves the end common mode by about 8 mV,
   well inside the 40 mV row. The chopper inverts the decision in every case.

Summer end common mode at the supply crossings
   The summer bench ran once at ss with 0.735 V, 105 °C and passives at +15%, and at
   ``ff_hot_low_supply``, on commit 120e668, by ``python3 -m quoinrx.summer_bench`` under
   ``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST`` files written by ``quoinrx.spice.corner_header`` for
   each crossing. The row of 40 mV holds in all four runs.

   .. list-table::
      :header-rows: 1
      :widths: 34 12 34 20

      * - Crossing
        - GBd
        - Bias codes (forced, seeds)
        - ``cm_error_mv``
      * - ss, 0.735 V, 105 °C
        - 16
        - 6, 6, 6, 6
        - 21.80
      * - ss, 0.735 V, 105 °C
        - 8
        - 11, 11, 12, 12
        - 11.00
      * - ``ff_hot_low_supply``
        - 16
        - 3, 3, 1, 1
        - 32.48
      * - ``ff_hot_low_supply``
        - 8
        - 6, 6, 6, 6
        - 12.00

   At ``ff_hot_low_supply`` and 16 GBd the seeds' searches end at code 0 with chop low, so the
   calibration sits one code above the bottom of its range there.
