Logic
=====

rx_word is the only logic built so far. It runs on ck1 from the clock divider and turns the two
halves' 2 GHz demux outputs into the 32-bit word and 16 error bits at 1 GHz. The 2 GHz data is
captured in the middle of its 0.5 ns bit, on the falling edge of ck1 for the earlier half-word and
on the rising edge for the later one. The backend bench gives 203 ps of setup and 236 ps of hold at
the ck1 edge at tt, which covers a ck1 tree delay of about 100 ps.

The calibration logic (rx_regs, rx_ctrl, cal_integrator, cal_offset, cal_level, the PRBS7 generator
and checker, rx_logic) is not built. Until it is, the lane takes its codes from the lane script,
which derives them from the model and the block benches. The sequencer must keep these rules.

* A write to the peaking code drops ready and reruns offset and level calibration, because the
  outer level and every threshold derived from it follow the CTLE's DC gain.
* A write to the rate drops ready and holds training until the platform confirms that the new clock
  is stable, because bias calibration at the old frequency ends at the wrong code. The platform
  changes the clock first, or confirms after the change.
* Each step has its time-out, and the limit flag is raised when any calibration ends at a code
  limit.
