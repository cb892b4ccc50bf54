Design review
=============

The plan was reviewed by reading before any circuit was drawn, and read again later for a second
set of cases (S1 to S4). The first lane was then read as a design review, which gave the cases R1
to R17, and the repairs after it gave R18 to R26, with R27 to R31 from a second reading of the
updated plan, R32 to R44 from a reading of the training logic and the corner rows, and R45 from a
reading of the summer bench's deck. Each row gives the failing case, its severity, the fix and the
test or run that covers it in this design. All figures are schematic figures from the benches named, run with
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
     - Thresholds applied after every update, two-phase level search (cal_level).
     - Logic bench with the 20 mm channel at tt, ss and ff and the 40 mm channel at tt: the level's
       mean of its last 64 updates lies within 0.57 LSB of the model's +3 median at worst.
   * - DR2
     - A fixed source resistor with a switched capacitor bank cannot lower the CTLE's DC gain.
     - high
     - Binary degeneration resistor chain, each segment with a capacitor of the same time constant.
     - ``benches/ctle_ac.sp`` at every code. At tt the peaking runs from -0.06 to 6.18 dB and the DC
       gain from 3.17 to -3.25 dB while the 8 GHz gain moves by 0.18 dB. The 8 GHz gain sits
       2.09 dB (tt) to 2.58 dB (ff) under gm RL, outside the plan's 1 dB.
   * - DR3
     - The DAC's common current shared the end common-mode drop and compressed the threshold
       transfer.
     - high
     - Matched switched PMOS return, measured code-to-threshold table used for the codes.
     - ``benches/slicer_dac.sp`` prints the bracketed table at every corner, see R2 and R3.
       ``benches/slicer_summer.sp`` prints the end common mode at zero and full-scale codes, see R1.
   * - DR4
     - A gate across the pads during trim leaves half the far-end signal at the CTLE.
     - high
     - Series gates open during trim and the CTLE inputs tied to vcm.
     - ``benches/rx_term_trim.sp`` with the far end sending: residual input 2e-5 mV at tt,
       0.008 mV at ss (limit 0.5 mV). The slicer bench trims seeded slicers behind rx_term and the
       CTLE in trim with the far end sending PAM4 PRBS7 (see R2).
   * - DR5
     - The reset started before the StrongARM had resolved a near-threshold input.
     - medium
     - Reset and track window opened about UI/2 after the latch clock.
     - ``benches/slicer_window.sp`` behind the real clock buffer, see R14.
   * - DR6
     - Tracking started on the edge that fires the StrongARM and disturbed its input.
     - medium
     - The sample-and-hold tracks only after the integrator's drain switches have opened (R19, R27).
     - ``benches/slicer_window.sp``: tracking the next symbol moves the latch input by at most
       0.0045 mV at ss, limit 1 mV.
   * - DR7
     - Chopped L1 decisions in a noiseless transient stopped the search at the L1 offset.
     - medium
     - One search in each chopper polarity, mean code applied (cal_integrator behind cal_chopper).
     - ``benches/replica.sp`` flips the comparator's decision with the chopper at tt, ss and ff. The
       logic bench's L1 offsets of +3 and -3 sigma at tt train to within 1.63 codes of the model's
       ideal codes. The summer bench (``python3 -m quoinrx.summer_bench``) runs the search in both
       polarities on the replica with L1 mismatch, over two seeds and forced L1 offsets of +30 and
       -30 mV, at tt, ss and ff and both rates. The forced cases take codes 5, 6 and 4 at 16 GBd (tt,
       ss, ff), and one polarity's search ends at a code limit at ff and 16 GBd and at tt and ss
       at 8 GBd (design failures). The worst end common mode is 25.41 mV at ff and 8 GBd, against
       40 mV.
   * - DR8
     - 2kT/C on a 4 fF hold capacitor exceeded the noise budget.
     - medium
     - Larger hold capacitor and passgate.
     - ``benches/sample_hold.sp``: the hold node is 7.8 fF a side at ss with the integrator gate, so
       kT/C is 1.15 mV rms at 105 C, over the 1.0 mV line. The CTLE bandwidth with eight
       sample-holds is 27.7 GHz at tt and 22.3 GHz at ss (``benches/ctle_ac.sp``). The model's eye
       with the benches' noise is not built.
   * - DR9
     - The DAC range scaled as 1/gm and clipped the error slicer.
     - medium
     - LSB about 3.5 mV, DAC reference independent of the rate bit.
     - See R18. ``benches/slicer_dac.sp`` gives 204.4 mV (tt), 202.9 mV (ss) and 242.2 mV (ff) at +63
       at 16 GBd, against outer levels of 156.3, 143.3 and 145.3 mV in the lanes of the CI run on
       commit 8ed000d, and 205.5, 204.0 and 242.2 mV at 8 GBd.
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
     - Logic bench case of a peaking write after ready at tt: ready drops, offset and level are
       trained again and ready rises 1.423 us later.
   * - S2
     - The DAC's PMOS return has no headroom near vdd, and calibration at code zero hides it.
     - high
     - See R1. The return's reference drain sits about 60 mV under vdd, as the returns' drains do.
     - ``benches/slicer_summer.sp`` at codes 0 and +-63, see R1.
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
     - A rate write drops ready and holds training until the clock-stable confirm is written, in
       either order.
     - Logic bench cases at tt with the rate written first and with the confirm written first, each
       holding ready low until the confirm and then training.
   * - R1
     - At 8 GBd the integrator tail halved while the DAC kept its current, so full scale exceeded the
       tail and the end common mode fell 74 mV at +-63.
     - high
     - A degenerated pair on split tails that stay on, drain switches that steer its current into
       the outputs while integ is high, integration capacitors doubled by the rate bit with every
       current unchanged, and a DAC with a matched PMOS return. The integrator bias code is found at
       each corner by ``benches/bias_calibration.sp``.
     - ``benches/slicer_summer.sp`` at both rates and the CTLE's output common mode: the worst end
       common mode at codes 0 and +-63 is 14.1 mV (tt), 32.4 mV (ss) and 12.9 mV (ff, 8 GBd), within
       40 mV.
   * - R2
     - The threshold transfer expanded (slope at +-41 1.6 times that at zero), so a trim added in
       codes missed at the outer slicers.
     - high
     - The DAC's code current is switched by timing switches driven like the pair's own, after a
       static sign switch, and compresses as the pair does through a shared resistor under its cells
       (design failures).
     - ``benches/slicer_summer.sp``: slope at +-41 against zero 1.025 (tt), 0.937 (ss) and 1.062 (ff)
       at 16 GBd and 1.016, 0.966 and 1.048 at 8 GBd. In the lane bench
       ``benches/slicer_dac.sp`` gives 0.995 (tt), 0.944 (ss) and 1.008 (ff) at +41 at 16 GBd.
       The slicer bench (``python3 -m quoinrx.offset_bench``) trims 11 seeded slicers and a forced
       case by cal_offset's search and measures each at its operating threshold: on commit 96c4ffd
       the worst residual is 12.96 mV (tt) and 13.96 mV (ff), against 8 mV, because the StrongARM's
       offset refers through a lower integrator gain at the outer thresholds, and at ss the bench
       refuses its seeded run for one unresolved trim decision (design failures).
       Listed as pending.
   * - R3
     - The threshold table's search never bracketed several points, and the lane read it unchecked.
     - medium
     - A search in .control narrows every point to two opposite decisions at most 0.2 mV apart, and
       the lane's reader refuses a table without them.
     - ``benches/slicer_dac.sp`` in the lane bench, on bias lines at the calibrated code: worst
       bracket 0.165 mV (tt), 0.180 mV (ss) and 0.186 mV (ff). Tests feed the reader a loose,
       missing, garbled and falling table.
   * - R4
     - The lane's analysis had no test, and most one-line mutations of it passed.
     - medium
     - A generated synthetic lane output with known figures in ``tests/cases/``.
     - ``tests/test_analyse.py``, and ``tests/test_mutations.py``, which applies each planted patch of
       ``tests/cases/mutations/`` to a copy of the package and needs its named tests to fail.
   * - R5
     - The compare accepted any lag in +-64 and never printed it, and the word reader gave a latency
       for a stream with mismatches.
     - medium
     - Window +-63, lag and pad-to-word latency printed, one aligner for the lane and the word reader,
       which exits non-zero with no latency on any mismatch.
     - Tests in ``tests/test_analyse.py`` and ``tests/test_words.py``. The lane printed a lag of -14
       symbols at tt, ss and ff (CI lanes on commit 8ed000d). The latency bench
       (``python3 -m quoinrx.latency_bench``) gives 1.357 ns from the pads to the word register at
       ss against the lane's 1.354 ns, with its measurement tested in ``tests/test_latency_bench.py``.
   * - R6
     - The threshold DAC's noise was in no budget.
     - medium
     - Open. The DAC's unit gate is filtered (0.16 mV rms of it left) and its cells are degenerated by
       0.22 V at ss. Three attempts are recorded (design failures).
     - ``benches/slicer_noise.sp`` at ss: the slicer without its StrongARM has 1.93 mV rms at code 0
       and 2.29 mV rms at +-41, of which the DAC 1.24 mV, against 1.6 mV in all and 0.5 mV for the
       DAC. The DAC's return copies give 1.06 mV. Listed as pending.
   * - R7
     - The integrator tail followed the input common mode, and the benches drove the slicer above the
       CTLE's output common mode.
     - medium
     - The summer, table and noise benches instantiate rx_term, the CTLE and its reference and drive
       the slicer at the CTLE's output common mode of that deck. The integrator's split tails run
       from a local reference at 24 fins each.
     - ``benches/slicer_summer.sp`` with the input 30 mV under the CTLE's output common mode moves the
       end drop by 1.52% (tt), 1.96% (ss) and 1.46% (ff) at 16 GBd. The table bench drives the slicer at 0.554 V
       (tt), 0.515 V (ss) and 0.601 V (ff). The summer bench measures the CTLE's output common mode
       from rx_term and the CTLE in its own deck (0.554, 0.515 and 0.598 V) and drives the data
       slicer there.
   * - R8
     - The sample-and-hold comments carried figures never measured, and settling and droop missed
       their budgets.
     - medium
     - Comments now carry the figures of ``benches/sample_hold.sp``. A design that met the settling
       memory failed with the real clock buffer and was returned (design failures).
     - ``benches/sample_hold.sp`` at ss on its pulse clocks with tracking from 90 ps: 2.22 mV settling
       error on 400 mV, 2.02 mV droop (commit 23e8f66). Listed as pending.
   * - R9
     - The CTLE's peaking spanned 0.83 to 8.35 dB at tt.
     - high
     - Lower load, wider pair and tails, a fixed segment and shorter segment time constants.
     - ``benches/ctle_ac.sp``: -0.06 to 6.18 dB at tt, -0.40 to 4.99 dB at ss and 0.12 to 6.68 dB at
       ff, smallest step 0.37 dB.
   * - R10
     - The clock buffer's operating point failed at ss and 0 C, and the ff model agreement was not
       restated from one run.
     - medium
     - A 10 Gohm node shunt in the clock bench, because the hold nodes of the integrating half float
       at DC. The lane shunts every node by 1 Gohm and runs source stepping alone.
     - ``benches/clock_buffer.sp`` converges at ss 0 C, ss 105 C, tt 25 C, ff 0 C and ff 105 C at
       0.665 V (run outside CI). The ff lane on commit 0c9afc2 gave 27.65% with the linear model and
       19.12% with the CTLE's compression curve, computed again from that run. With the corner's
       termination in the model as well, the CI lane on commit 06c527b gave 5.13% at ff.
   * - R11
     - The model dropped every pre-cursor.
     - high
     - Every cursor is summed over the periodic pattern and the phase is chosen on that eye.
     - ``tests/test_model.py`` with a known pre-cursor, and ``tests/test_termination.py`` for the
       termination. The CI lanes on commit 8ed000d, with the model's phase and codes, give a model
       error of 3.09% (tt), 2.86% (ss) and 3.35% (ff).
   * - R12
     - The agreement covered the eye's height at one phase only, and the hold capacitors returned the
       symbol of 2 UI before to the CTLE output.
     - medium
     - The lane prints both eye widths, the centres of the three eyes and both cursors 2 UI back. The
       model adds the kickback that ``benches/sample_hold.sp`` measures at the corner (3.0 mV a volt
       held at ss with the early track window) and the statistical eye adds the held node's memory.
       The model's CTLE drives the four sample-holds of one half, as in the lane.
     - CI lanes on commit 8ed000d: widths 0.666 against 0.682 UI (tt), 0.630 against 0.649 (ss) and
       0.664 against 0.703 (ff), the largest eye centre difference 0.004, 0.012 and 0.005 UI against
       the plan's 0.05, and the cursor 2 UI back -1.14, -1.50 and -1.22 mV against the model's
       -1.21, -1.59 and -1.26 mV.
   * - R13
     - The ff lane ran past its time limit in CI.
     - high
     - Maximum step 2 ps, the operating point by a plain .op that seeds the transient as nodesets,
       gear integration, and rx_word run after the transient on the recorded demux outputs. A demux
       of 262 devices was taken out again (design failures).
     - The whole lane bench took 43.8 CPU minutes at tt, 44.0 at ss and 51.0 at ff (make lane on
       commit 0c9afc2, shared cores, block benches included). The demux is now one flip-flop cell
       instanced 29 times, with the same devices and the same backend figures at tt, ss and ff.
       A demux on single-phase flip-flops took 16.8% off the transient at tt with the same figures,
       but the clock bench found no operating point with it (design failures). With the split-tail
       summer the lane bench at ss took 41.9 CPU minutes (make lane CORNER=ss on commit cd637d5).
       With the model bench's walk ahead of the deck, ``python3 -m quoinrx.lane`` on commit c05a61d
       took 57.9 (tt), 55.1 (ss) and 57.3 (ff) CPU minutes on shared cores. Listed as pending.
   * - R14
     - The half period did not hold 1 UI of integration, the StrongARM and the window at ss.
     - medium
     - StrongARM widened, window opened after it.
     - ``benches/slicer_window.sp`` behind the clock buffer at ss, with the split-tail summer at bias
       code 6 and the early track window (commit 23e8f66): 1 mV resolves to full swing in 32.4 ps,
       and +-1 mV is decided right, but the reset opens 31.0 ps after the latch clock, 1.42 ps before
       the StrongARM's full swing. Before the early track window it opened at 31.2 ps, and the
       first-cut summer gave 30.2 and 33.4 ps. Two attempts in the clock buffer are recorded (design
       failures). Listed as pending. The integrator reset leaves 2.6 mV 25 ps after the local reset
       falls at ss and 16 GBd (``benches/slicer_summer.sp``), and 28.1 mV at 8 GBd, against 5 mV,
       listed as pending.
   * - R15
     - Halving the DAC current at 8 GBd kept the common mode but not the LSB.
     - medium
     - The rate bit doubles the integration capacitors and leaves every current alone.
     - ``benches/slicer_summer.sp``: at 8 GBd the bench takes bias code 6 (tt), 8 (ss) and 3 (ff)
       against 4, 6 and 2 at 16 GBd, with about 10% less gain at the code it takes. A rate
       capacitance that matched the codes raised the 16 GBd history at ss and was not taken (design
       failures). Listed as pending.
   * - R16
     - Taking the DAC current out of the integrator tail starves the pair.
     - medium
     - Not used. The DAC adds its current at the outputs with a PMOS return, and the pair's split
       tails stay on.
     - See R1 and R7.
   * - R17
     - The CI budget missed the latency bench, the doubled-load latency and the layout fault, and the
       lane cost 4.2 CPU s a bit.
     - medium
     - Lane at about 1.5 CPU s a bit, make check near 140 CPU minutes.
     - On a clean clone of commit 06c527b, ``taskset -c 0,1 bash .ci/run`` ended in SIGNOFF OPEN in
       84.3 minutes and 135 CPU minutes. The lane is still above 1.5 CPU s a bit (R13), listed as
       pending.
   * - R18
     - The threshold DAC was short at ff (166.1 mV at +63 against an outer level of 144.6 mV), so an
       error-slicer offset past -2.15 sigma could not be trimmed.
     - high
     - The DAC line comes from a quarter-scale replica of the integrator pair with 0.143 vdd across
       its inputs, so the LSB follows the pair's gm rather than the bias code. At 8 GBd the rate bit
       adds a thirtieth to the line, because the outer level rises 11% there at tt while the table
       falls 1.6%. This departs from the plan's unchanged currents at 8 GBd for the DAC line alone.
     - ``benches/slicer_dac.sp`` at the calibrated code: +63 gives 204.4, 202.9 and 242.2 mV at
       16 GBd (tt, ss, ff) and 205.5, 204.0 and 242.2 mV at 8 GBd, against the model's outer level
       plus 30 mV of 184.6, 170.6 and 174.6 mV and of 204.9, 192.8 and 195.3 mV. The tt table at
       8 GBd has 0.6 mV to spare. The slope at +-41 against zero is 1.086 (16 GBd) and 1.090
       (8 GBd) at ff. The logic bench's error slicer at -3 sigma at ff, which timed out in the level
       step on the old DAC line, trains on the logic cases of the new one. The 8 GBd table of
       ``python3 -m quoinrx.thresholds`` gives +63 at 205.51, 203.95 and 242.19 mV against 205.17,
       191.83 and 195.52 mV, so tt has 0.34 mV to spare. The slicer bench's forced -3 sigma error
       slicer trims to code 8 with a residual of 1.35 mV (tt), 3.52 mV (ss) and 3.03 mV (ff).
   * - R19
     - The hold node kept 5.6% of the sample before at ss, because tracking opened late in the reset
       window.
     - high
     - The track gates open from a two-stage branch of their own off the clock buffer's phase node,
       about 10 ps before the reset, with the sampling edge unchanged. The model reads the held
       node's memory (``memory_mv_per_v``) and the kickback from ``benches/sample_hold.sp``.
     - ``benches/sample_hold.sp`` on the real clock buffer: the held sample keeps 0.36 (tt), 7.65
       (ss) and 0.01 (ff) mV a volt of the sample before, under the 10 mV a volt of 1%.
       ``benches/clock_buffer.sp`` moves the sampling edge by under 0.3 ps at every corner.
   * - R20
     - Half A's demux captured on the edge that fires its latch, and the backend bench hid about
       30 ps of missing hold.
     - high
     - The capture flops of the first demux stage take the edge of ck8 away from their half's latch
       edge, and the phase flops keep sampling ck4. The lane's operating point, which did not
       converge with them, is now the end of a supply ramp with the bench clock resting high on both
       sides (design failures).
     - ``benches/backend.sp`` with the window bench's earliest (12.7 ps, ff) and latest (36.6 ps, ss)
       output times: capture setup 25.4, 25.8 and 25.1 ps and hold 57.7, 52.3 and 61.4 ps at tt, ss
       and ff, with no mismatch over 128 symbols. The lane's operating point converges at every
       corner.
   * - R21
     - The slicer's own noise at ss costs much more eye at 1e-12 than the specification's 0.5 mV.
     - medium
     - The model bench prints the eye with the specification's noise (the row) and again with the
       worst slicer noise of ``benches/slicer_noise.sp`` at that corner, under names of its own.
     - The model bench in the CI run on commit 8ed000d at ss: 51.65 mV and 0.441 UI at 1e-12 over
       the PRBS7 pattern with the specification's noise, and 27.12 mV and 0.338 UI with the slicer's
       2.29 mV rms, both with 16 mV of residual offset taken off.
   * - R22
     - The level search raised no flag on a channel too long to train, and ready rose on a closed eye.
     - high
     - Ready rises only after the PRBS checker locks with the trained thresholds. Every step has a
       time-out, and a time-out sets train-failed and the flag.
     - Logic bench: the 40 mm channel trains at tt, and the 80 mm channel at ss times out in the lock
       step with the flag raised and ready low.
   * - R23
     - Unequal steps in the level's second phase and an update every cycle left the level up to
       2.7 LSB off the +3 mean.
     - medium
     - Equal steps in the second phase, one update every 12 word cycles (twice the logic's 6-cycle
       loop figure), and the mean of the last 64 updates applied.
     - Logic bench: the mean of the last 64 updates lies within 0.57 LSB of the model's +3 median at
       worst over the training cases.
   * - R24
     - The plan's benches priced at about 744 CPU minutes.
     - high
     - Lean benches. The model measures only what it reads.
     - ``bash .ci/run`` on a clean clone of commit 17e4af3 with eight cores, with the slicer,
       summer and latency benches and three planted faults: make check took 62.4 minutes and
       266.8 CPU minutes in all, above the 250 CPU minutes aimed at. Each lane bench took 42 to 44
       minutes of its 110, each model bench 12 to 14 of its 40, each slicer bench 9 to 17 of its 30,
       and the faults check 8.6 minutes. Listed as pending.
   * - R25
     - Nine of 77 one-line mutations of the lane's analysis, the model and rx_word passed every test,
       and the figure reader kept the last of a name printed twice.
     - high
     - Tests with unequal values in both orders for the latency, a synthetic lane with kickback, the
       nearest sampled symbol, the compare's tie-breaks, unknown word bits refused, and a figure
       reader that refuses a repeated name.
     - ``tests/test_mutations.py`` applies the planted patches of ``tests/cases/mutations/`` to a
       copy of the package and the RTL, and each fails its named tests. The review's own 77 mutations
       are not in the project, so its cases are written again from their descriptions. The two
       patches of the lane's code choice went with the choice itself, which the model bench now makes
       on the statistical eye. Three patches of the logic (the bias search's tie rule, no wait before
       the lock check, a peaking write in the level step) fail new cases of the training testbench,
       while the logic bench catches none of them.
   * - R26
     - Pending reasons and README figures were not what their commands print, and pending named none
       of the unbuilt logic modules.
     - medium
     - Each figure names the command that gives it, and the pending list names every part not built.
     - The README and ``signoff/pending`` as CI prints them.
   * - R27
     - Tracking opened 10 ps after the latch clock would reach the integrator before its drain
       switches open.
     - medium
     - Tracking opens after the drain switches and the dumps. At ss the switches open 10.9 ps and the
       dumps close 15.9 ps after the latch clock, earlier than the plan's 17 and 26 ps, and track
       opens at 20.6 ps.
     - ``benches/slicer_window.sp``: tracking moves the latch input by 0.0045 mV at ss and 0.00007 mV
       at ff, under 1 mV, and +-1 mV is decided right at tt, ss and ff.
   * - R28
     - Scaling the DAC for ff while its line followed the bias code would push the end common mode at
       +-63 at ss close to the row.
     - medium
     - See R18. The DAC line no longer follows the bias code.
     - ``benches/slicer_summer.sp`` at ss: end common mode at +-63 24.9 mV (16 GBd) and 11.0 mV
       (8 GBd) from its target, against 40 mV, on the rate-switched DAC line. The summer bench after
       calibration with L1 mismatch gives 24.15 mV (16 GBd) and 15.60 mV (8 GBd) at ss.
   * - R29
     - The logic bench had no corners while its slicers must decide as at tt, ss or ff.
     - medium
     - ``python3 -m quoinrx.logic_cases --corner C`` writes the model's figures at each corner into
       ``tests/cases/logic_model_C.json``, naming its command and commit, and each case of the logic
       bench names its corner.
     - Logic bench cases at tt, ss and ff.
   * - R30
     - The table, noise and window benches need the calibrated bias code, which training on the
       model gives.
     - medium
     - The model bench sweeps the replica's comparator input at its own clock edge over every bias
       code, from the deck of ``benches/replica.sp``, runs cal_integrator in Icarus on it, runs the block benches at the code it finds, builds the eye
       and trains rx_logic in Icarus from reset to ready. The lane bench does the same and runs the
       transistor deck on those codes.
     - The model bench in the CI run on commit 8ed000d trains to ready in 1.881 us (tt), 1.857 us
       (ss) and 1.797 us (ff) at bias codes 4, 6 and 2, the codes at which the replica's comparator
       decides in ``benches/replica.sp``, and the lanes run on those codes. The walk took 11.5 to
       12.8 CPU minutes a corner on shared cores (``python3 -m quoinrx.model_bench`` on commit
       f542687).
   * - R31
     - The CI budget did not add up, and the two-core run could not meet CI's limit.
     - medium
     - make check priced near 250 CPU minutes, the two-core time recorded and not gated.
     - See R24. ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit d369ff4 ended in SIGNOFF
       OPEN with exit 0 in 93.4 minutes and 168.3 CPU minutes. The README records both runs.
   * - R32
     - The trimmed offset misses its row, because the DAC's PMOS returns run in triode and the
       StrongARM's offset refers 1.5 to 1.8 times more at the outer thresholds than at code 0.
     - high
     - Not on the tree. A swap of the StrongARM's inputs with a solved trim code was built and
       taken off, because the lane's operating point then failed at ss (design failures).
     - The slicer row stays pending at 12.55 mV (tt).
   * - R33
     - The DAC's range does not cover the outer level plus 3 sigma of the error slicer's effective
       offset.
     - medium
     - Not run.
     - Listed as pending.
   * - R34
     - The slicer, table, noise and history benches feed the slicers' bias through ideal elements.
     - high
     - Not on the tree.
     - Listed as pending.
   * - R35 to R44
     - The window at the fast hot crossing, the sample-and-hold's signed figures, measurement
       mutations that pass, the project's mutation runner, figures out of step with their runs,
       deck measurements without known-answer tests, the model at other peaking codes, the eye over
       random data, the sampling phase and the 8 GBd ss lane's repeated time points.
     - medium to high
     - Not run.
     - Listed as pending.
   * - R45
     - End common mode read before integration ended. Read after, ss gave 43.05 mV at 16 GBd.
     - high
     - L1 decides on the held end common mode of a replica at code +32 with a latch load.
     - Summer bench at tt, ss and ff, both rates, and two crossings.
