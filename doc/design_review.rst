Design review
=============

The plan was reviewed by reading before any circuit was drawn, and read again later for a second
set of cases (S1 to S4). Each row gives the failing case, its severity, the fix and the test or run
that covers it in this design. All figures are schematic figures from the benches named, run with
``make bench DECK=... CORNER=...``. A case marked not run has no test in the project yet and stands
on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - DR1
     - Thresholds applied only after the outer level was found let the level stop anywhere between
       the +1 and +3 clouds.
     - high
     - Thresholds applied after every update, two-phase level search.
     - Not run. The calibration logic is not built.
   * - DR2
     - A fixed source resistor with a switched capacitor bank cannot lower the CTLE's DC gain.
     - high
     - Binary degeneration resistor chain, each segment with a capacitor of the same time constant.
     - ``benches/ctle_ac.sp`` at every code. At tt the peaking runs from 0.83 to 8.35 dB and the DC
       gain from 2.62 to -5.05 dB while the 8 GHz gain moves by 0.25 dB. At ss the peaking runs from
       -0.04 to 6.50 dB. The 8 GHz gain sits 3.7 dB (tt) to 4.1 dB (ss) under gm RL, outside the
       plan's 1 dB.
   * - DR3
     - The DAC's common current shared the end common-mode drop and compressed the threshold
       transfer.
     - high
     - Matched switched PMOS return, measured code-to-threshold table used for the codes.
     - ``benches/slicer_dac.sp`` prints the table (tt: +63 gives 208.4 mV, +8 gives 20.9 mV).
       ``benches/slicer_summer.sp`` prints the end common mode at zero and full-scale codes, see S2.
   * - DR4
     - A gate across the pads during trim leaves half the far-end signal at the CTLE.
     - high
     - Series gates open during trim and the CTLE inputs tied to vcm.
     - ``benches/rx_term_trim.sp`` with the far end sending: residual input 2e-5 mV at tt,
       0.008 mV at ss (limit 0.5 mV). Mismatch is not applied.
   * - DR5
     - The reset started before the StrongARM had resolved a near-threshold input.
     - medium
     - Reset and track window opened about UI/2 after the latch clock.
     - ``benches/slicer_window.sp``: the StrongARM takes a 1 mV input to full swing in 36.5 ps
       at ss, and decides +1 mV and -1 mV correctly at tt, ss and ff. The clock buffer opens the
       window 24 ps (tt) and 32 ps (ss) after the latch clock, earlier than the plan's 31 ps at tt.
   * - DR6
     - Tracking started on the edge that fires the StrongARM and disturbed its input.
     - medium
     - The sample-and-hold tracks only in the reset window.
     - ``benches/slicer_window.sp``: the next symbol's full step moves the decision input by less
       than 0.001 mV (tt) and 0.0008 mV (ss), limit 1 mV.
   * - DR7
     - Chopped L1 decisions in a noiseless transient stopped the search at the L1 offset.
     - medium
     - One search in each chopper polarity, mean code applied.
     - Not run. cal_chopper and the calibration logic are not built.
   * - DR8
     - 2kT/C on a 4 fF hold capacitor exceeded the noise budget.
     - medium
     - Larger hold capacitor and passgate.
     - The sample-and-hold holds 6 fF plus the integrator gate (8.7 fF per side tracking at tt).
       The CTLE bandwidth with eight sample-holds is 22.7 GHz at tt and 17.7 GHz at ss
       (``benches/ctle_ac.sp``). The model's eye with the benches' noise is not built.
   * - DR9
     - The DAC range scaled as 1/gm and clipped the error slicer.
     - medium
     - LSB about 3.5 mV, DAC reference independent of the rate bit.
     - ``benches/slicer_dac.sp`` at tt gives +-208 mV at 16 GBd. The 8 GBd range is not run.
   * - DR10
     - 600 bits a lane compared fewer symbols than the locked 254.
     - medium
     - 328 symbols a lane.
     - The lane compares 256 symbols at tt, ss and ff (row symbols_compared).
   * - S1
     - A peaking code written after training leaves the thresholds of the old code while ready
       stays high.
     - high
     - A write to the peaking code drops ready and reruns offset and level calibration.
     - Not built. The rule stands in the logic's description and on the pending list.
   * - S2
     - The DAC's PMOS return has no headroom near vdd, and calibration at code zero hides it.
     - high
     - Open.
     - ``benches/slicer_summer.sp``: after code-0 calibration the end common mode is -42.8 and
       -43.1 mV at +63 and -63 (tt) and -23.4 and -23.6 mV (ss), against 40 mV. A constant-total
       steering DAC was tried and did worse. Listed as pending.
   * - S3
     - The 2 GHz demux outputs meet the 1 GHz word clock with no stated capture edge.
     - high
     - rx_word captures the earlier half-word on the falling edge of ck1 and the later one on the
       rising edge, each in the middle of the 0.5 ns bit.
     - ``benches/backend.sp`` gives 203 ps of setup and 236 ps of hold at the ck1 edge at tt, and the
       lane carries the words at every corner. The flow's input constraints are not built.
   * - S4
     - A rate change can train at the old clock frequency.
     - high
     - Training after a rate change waits for the user to confirm a stable clock.
     - Not built. The rule stands in the logic's description and on the pending list.
