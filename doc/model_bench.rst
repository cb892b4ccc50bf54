Model bench
====

The model bench walks one corner through the training flow and prints the statistical eye, every
trained code and ``ready_us``. ``python3 -m quoinrx.model_bench --corner ss`` runs it by hand into
``build/model/ss``. Under signoff it reads ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``,
``$SIGNOFF_CORNER`` and writes into ``$SIGNOFF_DIR``. Benches share no results, so the bench
measures every block it reads in its own run folder, with at most three ngspice at once. It exits
non-zero with no figure when any bench, the bias search or the training fails.

Flow
----

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Step
     - Module
     - Work
   * - 1
     - ``quoinrx/blocks.py``
     - L1's differential input at its own clock edge at each of the 16 bias codes at 16 GBd, from
       the replica of ``benches/replica.sp`` stepped through every code with chop low and stopped
       45 ps after the latch clock. The chopper holds that input from about the edge, so its
       sign is the replica comparator's decision.
   * - 2
     - ``quoinrx/training.py``
     - cal_integrator alone in Icarus under cocotb, its l1 input driven by the model's L1 reading
       that sweep without offset or noise, giving the bias code. Ending at a code limit fails.
   * - 3
     - ``quoinrx/blocks.py``
     - At that bias code the code-to-threshold table (``benches/slicer_dac.sp``) and the slicer
       noise. Without it the sample-and-hold's kickback and memory, the CTLE transfers with one
       half's sample-holds tracking and the other's holding, its compression at the chosen peaking
       code, the termination, and the clock delay from a deck of the clock buffer bench's circuit
       cut at 1.3 ns, after the first settled track edge.
   * - 4
     - ``quoinrx/model_bench.py``
     - The peaking code and phase of the largest statistical eye, ``eye_height_mv`` and
       ``eye_width_ui``, and the same eye with the slicer noise bench's worst point added.
   * - 5
     - ``quoinrx/training.py``
     - rx_logic from reset to ready in Icarus at 16 GBd on the 20 mm channel, through the logic
       bench's loop and slicer model, on this run's parameters.

The benches of step 3 that need no bias code start beside the replica sweep. The two halves'
track windows never overlap, so at each sampling instant the CTLE drives four tracking
sample-holds. The model therefore takes the transfers that ``benches/ctle_ac.sp`` writes after
switching one half to hold, and not the ones with all eight tracking that its printed figures
come from. With all eight tracking, the CTLE's delay was 3.0 ps longer at 1 GHz and 2.4 ps longer
at 8 GHz at ss, and the model's eye centres came out 0.03 to 0.054 UI later than the
transistors'.

The parameters of step 5 are written as ``training/logic_model_<corner>.json`` in the run folder,
in the form of the logic cases, with the eye's peaking code as the chosen one. The slicers and L1
carry no mismatch there, as in the lane deck, and the slicers keep the input and slicer noise. L1
reads the replica sweep without noise, as in step 2, because the lane deck's replica has none. The
case must pass the logic bench's own checks of the trained codes, the level and the symbols after
ready. The bench then fails when the trained bias code or peaking code differs from the one that
the block benches ran at.

Printed figures
---------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - peak_code, sampling_phase_ps
     - Peaking code and sampling phase of the statistical eye, from the symbol start at the
       transmitter.
   * - bias_code
     - Integrator bias code of step 2, equal to the trained one.
   * - eye_height_mv, eye_width_ui
     - Smallest eye at 1e-12 over the PRBS7 pattern with the specified noise and jitter, net of
       twice the slicer row's offset limit. The eye covers the symbol sequences of the PRBS7
       pattern only, not random data.
   * - eye_height_bench_noise_mv, eye_width_bench_noise_ui
     - The same with the slicer noise added in power.
   * - code_a_low to code_b_error
     - Signed code of each slicer of each half after training, read over APB.
   * - level_code
     - Trained outer level in DAC codes.
   * - ready_us
     - Reset release to ready.

The lane bench, ``python3 -m quoinrx.lane``, makes the same walk and then runs the transistor deck
with the trained codes of each half and the bias code, at the eye's peaking code and phase.

Bathtub
-------

``make eye`` runs the bench through ``signoff sim`` and then ``python3 -m quoinrx.plots --bathtub``,
which draws ``doc/plots/bathtub_<corner>.png`` from the eye that the bench keeps in ``eye.npz`` in
its run folder, ``build/signoff/quoinrx.sim.model/spec/model/<corner>`` under signoff. The file
holds the chosen pulse, the compression curve, the kickback and memory, the phase, the offset, the
noise and jitter and ``eye_width_ui``, and adds no printed figure.

For each of the three eyes the plot gives, against the sampling phase, the error rate at which that
eye closes, over one UI either side of the chosen phase. That rate is the lowest at which step 4
finds the eye open, net of twice the offset, with each symbol held to the rate by itself. The
worst of the three crosses 1e-12 at the ends of ``eye_width_ui``, and the plot command fails when
its width there differs from the bench's by more than the 0.25 ps step of the scan.

``doc/plots/bathtub_tt.png`` was made by ``make eye CORNER=tt`` on commit 96277ac. It is a model
figure. Its worst eye is open 0.4759 UI at 1e-12, against the bench's ``eye_width_ui`` of 0.4763.

Planted fault
-------------

``tests/faults/termination_value.patch`` gives the two termination resistors of rx_term 10 ohm
where they need 50. The pads then see 23 ohm and the signal into the CTLE falls to about a third.
Applied to a copy of commit 32dc202, ``python3 -m quoinrx.model_bench --corner ss`` ran to its
end and printed ``eye_height_mv = 3.53`` and ``eye_width_ui = 0.1687``, below the rows' 10 mV and
0.2 UI, with the training still reaching ready at 1.8447 µs. Its ``[[fault]]`` entry names the
eye height row.

Two other slips were tried first and are not used, because the bench stops without figures on
them. CTLE tails of 12 fins instead of 120 raised the CTLE's output common mode from 0.515 V to
0.645 V in ``benches/ctle_ac.sp`` at ss, and the slicer DAC bench, which takes that common mode,
left two points unbracketed. Termination resistors of 5 ohm left so small an eye that the
training never reached ready.

Rate
----

The walk runs at 16 GBd unless ``--rate 8`` is given, and ``make train RATE=8 CORNER=tt`` runs it
that way. At 8 GBd the replica sweep, the bias search, the code-to-threshold table, the pulses,
the eye and the training all take the 8 GBd unit interval of 125 ps and the benches' rate bit.
The training starts rx_logic on a 500 MHz word clock, writes the rate register and then the clock
confirm, and only then lets it reach the bias step. The CTLE, sample-and-hold, clock delay and
slicer noise benches have no rate parameter and run at 16 GBd in both modes. The run folder gets
the suffix ``_8gbd``.

``make lane CORNER=tt RATE=8`` runs ``python3 -m quoinrx.lane --rate 8`` directly, because no row of
the specification judges the 8 GBd lane. Its deck holds rx_top's rate pin at the supply, drives a
4 GHz bench clock and sends 125 ps symbols. The supply current is averaged over the same 256
symbols and divided by 16 Gb/s. At 16 GBd the deck is the one the lane ran before the rate was added,
as ``tests/cases/lane_deck_16gbd.json`` records.

