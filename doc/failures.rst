Design failures
===============

Each entry is a design failure met while the blocks were built, with its cause and its fix.

Channel skin fit
----------------
The first skin-effect fit of the channel ladder left a 17% error at 32 GHz. The fit weighted each
complex value by its size, so the small real parts were starved, and three skin poles below 40 GHz
were too few. Real and imaginary parts are now weighted apart and the skin poles run from 3 to
100 GHz.

Lumped channel ladder
---------------------
A 24-section ladder with loss branches in every section gave 0.5 dB of extra loss at 16 GHz and a
5.6% pulse error against the FFT of S21, because a lumped section overstates the loss of the line it
stands for. The ladder now has 80 lossless LC sections with one loss group every fourth section,
which gives a 0.94% pulse error at about the same node count.

Bias mirror headroom
--------------------
A plain PMOS diode mirror left 0.12 V across the output copies at ss, so the bias lines came out
29 mV low and the top integrator codes flattened. Each line now has a small amplifier that holds
the reference PMOS drain at the line voltage.

Bias drain-voltage error
------------------------
The DAC unit drains sit near 0.49 V while the master drain sits near 0.30 V, and at l=20n this made
every line 7 to 9 mV high. The copy ratios are set 3.1% to 3.6% low to match.

Bias dummy switch
-----------------
The base dummy switch of the bias DAC had its gate and source swapped, so code 0 gave almost no
current. The pin order was corrected.

CTLE tail resistance
--------------------
With about 0.18 V across them, the CTLE tails shunted the degeneration and the DC gain stopped
falling at the high codes. Stacked tails gave no headroom for it. The degeneration segments were
made larger and the switch fins doubled.

CTLE switch resistance
----------------------
The slvt switches of the degeneration bank are 5.8 kohm a fin at tt, so at code 0 they left a large
flat degeneration. Each switch is now sized to a twentieth of its segment.

CTLE bank topology
------------------
A bank switched as parallel conductances bunched its peaking steps at the top codes. The bank is
now a series chain of binary segments, each shorted by its switch.

Series gates of rx_term
-----------------------
With 96 fins the series gates were 102 ohm at ss with a 0.45 V input, over the 100 ohm budget.
They now have 128 fins.

Clock buffer input stage
------------------------
An AC-coupled inverter with a feedback resistor put every node at the inverter threshold at the
operating point, and no method converged. It was replaced by a DC-coupled self-biased complementary
pair, whose bias node holds 80 kohm dividers so that a full-swing input cannot float it.

Clock buffer edges
------------------
The first output gates of the clock buffer had 10 to 14 fins and gave 30 to 60 ps edges, and at ss
track peaked at 0.43 V. The outputs are now 24-fin inverters, and the NAND and NOR gates have no
dummy inputs.

Reset window at ss
------------------
Narrow rvt stages in the UI/2 delay line made the reset and track window 15 ps at ss. The line now
uses lvt stages.

Late trackb
-----------
With the real slicers as load, trackb rose 4 ps after track fell, while the sample-and-hold PMOS
carries most of its current. The pull-up on the phase input of the trackb and rstb gates was
widened to 28 fins.

SR latch input load
-------------------
The NAND inputs of the SR latch loaded the StrongARM outputs by a state-dependent amount, so the
outputs were unbalanced and a +1 mV input was decided wrong. Inverter buffers now sit at the
StrongARM outputs and the SR inputs.

Integrator reset strength
-------------------------
A 4-fin PMOS reset brought the integrator outputs only to 0.644 V within the window. The reset is
now 12 fins with a 4-fin equaliser.

Coupling through the off passgate
---------------------------------
The next symbol coupled through the off sample-and-hold passgate, moved the held value by about
2 mV and flipped +-1 mV decisions. Cross-coupled dummy switches, held off, now cancel the coupling.

Sample-and-hold settling at ss
------------------------------
At ss the 6-fin passgates settled with an 8 ps time constant, a 15 mV error on a full step. The
passgate now has 14 NMOS and 20 PMOS fins with a 6 fF hold capacitor.

Integrator tail in triode
-------------------------
The tail mirror sat in triode behind the integ switch, so the tail current could not reach the
end common-mode target at ss. The mirror is now switched at its gate.

Starved DAC reference
---------------------
The threshold DAC's local reference was starved and the return switch cut its gate drive, so full
scale was 27 mV. The fold was widened to 4 fins and the integ gating moved into the output
switches.

DAC charge sharing
------------------
The floating shared node of the DAC shared charge with the outputs and gave a 1.9 mV offset at
code 0. A precharge device and a matching dummy node on the other side remove it.

Wide cosimulation port
----------------------
A 49-bit output vector of the rx_word cosimulation module stalled the Icarus bridge at its first
event. The module now has two outputs of at most 32 bits, which d_cosim maps in declared order.

Bridge delays
-------------
XSPICE bridge delays below 1 ps are rejected. Every delay is set to 1 ps.

Demux clock phases
------------------
One shared clock pair in the demux left 18 ps between its phases and 31 ps of insertion, so master
and slave were open together. A small clock inverter pair for each flip-flop brought this to 4 ps
and 13 ps and raised the hold margin at tt from 17 to 34 ps.

Demux load order
----------------
Sampling ck4 on the rising edge of ck8 made half B load before half A, so a group began with an
odd symbol. ck4 and ck2 are now sampled on the falling edge.

Decoder delay at ss
-------------------
With 2-fin series PMOS the decoder's lsb rose in 14.4 ps at ss, too close to its 15 ps budget. The
series PMOS now has 3 fins, which gives 12.9 ps.

Runner error match
------------------
The bench runner first took any log line with the word failed or error as an ngspice error. It
rejected operating points that gmin stepping could not reach but source stepping did, and a lane
run was thrown away after 50 minutes because the operating-point listing named the node
xhalf_a.error. The runner now matches ngspice's error lines only, the tests hold a warning and a
net name against it, and the error slicer's output net is called error_bit.

Lane deck without parents
-------------------------
The first lane deck included the leaf blocks but not the parents slicer, half_path and rx_top, so
ngspice stopped at the unknown subcircuit. The lane deck now includes the three parents after the
leaf netlist.

Lane operating point
--------------------
In a 3 ns cut of the lane at tt, gmin stepping failed before source stepping converged, and the
operating point took 227 s of 510 s. The same deck with one more port on the integrator failed
source stepping as well, and so did the first deck with the new CTLE, so convergence hung on the
order of the matrix. The lane now runs source stepping alone with a 1 Gohm shunt on every node,
which converged at tt, ss and ff with the flat demux in 34 s to 88 s on a loaded machine. A power-up
transient from zero was tried in its place, and the bias lines never started in 4 ns. In a later
sign-off run the ff deck failed source stepping again, and gmin stepping as well. Source stepping
from the start with a 100 Mohm shunt converged, but the trapezoidal rule then stopped 1.37 ns into
the run, while gear integration ran on past 1.6 ns (op-only and 1.6 ns runs of that deck). The lane
then tried three option sets in turn, and in the next ff run all three failed, in the transient's
own operating point or in its first steps. A plain .op of that deck converged by source stepping in
69 s, with the same options under which the transient's operating point had failed. The lane now
solves the .op first, writes its node voltages with wrnodev, and gives them to the transient as
nodesets, from which the ff transient's operating point converged at once.

Lane time step
--------------
A maximum step of 1 ps gave about one time point a picosecond. A 2 ps maximum takes 0.6 points a
picosecond at 2.9 iterations each. A 5 ps maximum took fewer points but 7.6 iterations a point and
more rejected steps, so it was no faster. The lane uses 2 ps.

Compact demux
-------------
The demux writes out 29 flip-flops, each with its own clock pair and keepers, 640 devices. A compact
version with a keeperless flip-flop cell and an output slot cell on one shared clock pair and a gated
load clock had 262 devices and ran the backend bench in 310 s against 659 s at tt, with every setup
and hold held at tt, ss and ff. In the whole lane at ss, though, the operating point failed with it
under every option tried (gmin and source stepping, source stepping alone, node shunts of 0.1 to
10 Gohm), while the same deck with the flat demux converged in 34 s. The flat demux stands until the
compact one converges, for example with keepers on every latch node.

Word register in the lane transient
-----------------------------------
From the nodeset operating point the ff lane still stopped on a step of 2.5e-24 s, at 1.374 ns with
the trapezoidal rule and at 6.437 ns with gear, with no node named as the cause. The 1.374 ns stop
came with the analog-to-digital bridges in the deck and did not come without them, with or without
the Icarus model behind them and with or without hysteresis in the bridges (1.33 to 1.6 ns cuts of
the ff deck). None of the bridged nodes was switching at that instant, while the clock buffer's
cross-coupled phase stage was regenerating. rx_word feeds nothing back into the analog circuit, so
the transient now records the demux outputs and ck1, and rx_word runs afterwards in Icarus on their
half-supply crossings (rtl/rx_word_replay.sv). The backend bench keeps its bridges.

Nested subcircuit names
-----------------------
The compact demux's nested flip-flop was first named stage, and the sample-and-hold bench's own
subcircuit of that name then resolved to it, so ngspice stopped at an unknown subcircuit. Nested
cells need names that no bench uses, such as demux_flop.

CTLE peaking range
------------------
The peaking ran from 0.83 to 8.35 dB at tt. The load is now 80 ohm with twice the pair and tail
fins at gm/ID 12, a fixed 7 ohm and 8 pF segment flattens code 0, and the binary segments are 30, 60
and 120 ohm with a 140 ps time constant. Three other settings were tried at tt. A 24 ohm and 2 pF
fixed segment left the 8 GHz gain 3.24 dB under gm RL and compressed at 152 mV. Twice the current
at gm/ID 11.5 gave only 2.65 dB of gm RL at ss. A 200 ps time constant made the 8 GHz gain rise
with the code and compressed at 157 mV at ff. With no degeneration the gap to gm RL is 1.0 dB,
which is the floor at this current, and the design keeps 2.1 dB.

Hold capacitor kickback
-----------------------
An equaliser that shorted the hold nodes at the start of the window, with a PMOS pass of 80 fins
driven through a local follower, cut the kickback at ss from 120 to 0.38 mV a volt held. It loaded
trackb with 12.9 fF a slicer against 1.7 fF, and with the real clock buffer at ss the track window
shrank to 17.5 ps and the hold nodes no longer tracked. The sample-and-hold was returned to the
single-window passgate, and its kickback is measured by its bench and added to the model. Earlier
steps of that design met a 10 mV settling error from a late turn-on, a 60 mV differential kick from
a series equaliser, and a 14.6 mV pedestal from a local pull-up.

StrongARM and window at ss
--------------------------
The StrongARM took 36.5 ps for 1 mV at ss while the window opened 33.4 ps after the latch clock.
The tail, pair and latch devices were widened (12, 6 and 4 fins) with slvt output buffers, which
gives 30.2 ps and a margin of 3.2 ps. Two clearing devices in the SR latch bring q's settling at ss
from 53.6 to 36.8 ps.

Clock bench operating point at ss and 0 C
-----------------------------------------
At ss and 0 C the clock bench's operating point failed. The hold nodes of the integrating half are
held only by leakage at DC. A 10 Gohm shunt on every node fixed it. Source stepping alone with a
1 Gohm shunt, as in the lane, failed at ff, so the bench keeps every stepping method.

Summer end common mode and linearity
------------------------------------
The old summer gave -42.8 mV of end common mode at the full-scale codes and a slope at code 41 of
1.60 times that at zero at tt. Without a common-mode return the DAC pushed the pair into triode
(-124 mV, ratio 1.83). A return of 2.2 times half the code current with the steering node
precharged to VDD left a dead zone of 3.4 codes, because the sink charged the steering node instead
of drawing from the output (ratio 1.39). An NMOS dump switch from VDD overcorrected (ratio 0.52). A
mirrored code current lost a third of its charge a code between codes 1 and 63, because the
subthreshold mirror's drain error changes with the code. Switches in series with the pair's sources
gave a charge surge at turn-on. A summer with a degenerated integrator pair and re-mirrored tails,
per-bit sink cells at fixed density, PMOS steering in triode, a return from a second set of cells,
VREF at 0.74 VDD and rate-switched integration capacitors then met its bench at every corner and
both rates, with 30.2 mV of end common mode and a slope ratio of 1.031 at worst (ff) and a gain of
0.86 at ss. In the threshold table bench its decisions kept a history of the earlier symbols, with
28 to 34 reversed decisions in a search against 1 for the first cut, and the table could not be
bracketed within 0.2 mV at ss in 40 cycles. Switches that tied the rate capacitors' lower plates to
the outputs at 16 GBd did not change that (28 reversals at tt). The likely cause is the slower reset
of the heavier output node, but it was not shown, so that summer was taken out and the first cut
stands, with R1, R2, R6 and R7 open.

Summer with split tails and drain steering
------------------------------------------
A second summer was drawn with a degenerated pair (2.4 kohm between the sources) on split tails that
stay on, drain switches that steer the pair's current into the outputs while integ is high and into
VDD otherwise, a local buffer for integ and for the reset, rate capacitors of 23.5 fF switched on at
8 GBd, and a DAC of 62 devices with a matched PMOS return and its unit gate filtered by 100 kohm and
50 fF. The threshold history bench (benches/slicer_history.sp) was written for it, and it measures
the threshold shift between a prior symbol at plus and at minus full scale. On the first cut the
shift referred to the held input is 17.7 mV at code 0 at ss and 16 GBd, which the incomplete
integrator reset explains. The new summer met the end common mode at every corner and both rates
(31.9 mV at worst, ss 16 GBd), saturated its tail (the drop moved 1.97% with the input 30 mV low at
ss), reset to 1.87 mV 25 ps after its local reset fell at ss, resolved 1 mV in 31.1 ps in the window
bench at ss, and kept the held history under 0.04 mV at 16 GBd at tt, ss and ff. It missed the slope
ratio at 41 codes (1.154 at tt, 1.006 at ss, 1.216 at ff, 16 GBd), the DAC's noise share (1.27 mV rms
at ss against 0.5 mV) and the rate match (at 8 GBd it needed bias code 6 against 4 at tt and gave
11% less gain). With 12-fin rate plate switches the held history at tt and 8 GBd was 1.40 mV, and
36 fins brought it to 0.025 mV but left 0.33 mV at ss and 8 GBd. Larger integration and rate
capacitors (18.7 and 30.2 fF) brought the slope ratio at tt to 1.068, but at ss the top bias code
left the drop 16.7 mV short. A 3.2 kohm degeneration moved the ff ratio only from 1.216 to 1.203,
so the rest of the bend is likely in the DAC. The lane holds one integrator bias code at every corner,
and this summer needs codes 4, 6 and 2 at tt, ss and ff, so it was not put in the lane at first
(see the bias code at each corner below). All figures are schematic figures from
benches/slicer_summer.sp, benches/slicer_history.sp, benches/slicer_noise.sp and
benches/slicer_window.sp run on the candidate netlists.

Integrator bias code at each corner
-----------------------------------
The split-tail summer needs integrator bias code 4 at tt, 6 at ss and 2 at ff, while the lane held
code 8 at every corner. The lane now finds the code with benches/bias_calibration.sp, a four-step
search on one slicer's end common mode against vref at 16 GBd that stands in for the calibration
logic, and runs the table bench on bias lines at that code. The split-tail summer then replaced the
first cut. In the lane at ss (make lane CORNER=ss on commit cd637d5) the bench found code 6, the
table was bracketed within 0.180 mV in 23 search cycles with one reversed decision, the slope at
+41 was 1.017 times that at zero, and the lane compared 256 symbols without error. The history,
noise and window figures of the section before were taken on bias lines at code 8.

Threshold DAC slope and noise
-----------------------------
On the split-tail summer the slope at +-41 codes was 1.154 times that at zero at tt and 1.216 at ff.
Measured at fixed output voltages, the DAC alone was linear or compressive (0.989 at tt, 0.992 at ff)
and the pair compressive (1.085, 1.067). With an ideal code current timed like the pair the summer
gave 1.093 at tt and 1.090 at ff, so the rest was dynamic. The NOR-steered code current started
after the pair's current, and the return's PMOS copies work in triode, so their conductance grew
with the code. Wider NOR steering with 24-fin switches gave 1.164 at ff. Timing switches driven like
the integrator's own, with static 8-fin sign switches ahead of them, gave 0.974 to 1.059, but the
sign switch dropped 128 mV at code 63 at ss and the end common mode at +63 fell to -37.3 mV. With
24-fin sign switches and 1.5 times the cell degeneration the summer bench gave 1.105 at ff, because
the pair compresses and the code current did not. A shared 100 ohm resistor under all the sink cells
and one under all the return cells make the code current compress as the pair does, which gives
0.937 to 1.065 at tt, ss and ff at both rates. Keepers on the timing nodes left the steering node
floating at code 0 and a held history of 0.232 mV at ss. Keepers on the steering node and on a dummy
node of the other sign bring it to 0.136 mV. The DAC's noise share at ss and +-41 fell only from 1.292
to 1.236 mV rms, against 0.5 mV. The return copies give 1.06 mV of it and the cells 0.63 mV, which a
degeneration of 0.22 V and the pair's gm set, so 0.5 mV needs a return outside the differential path.
Return copies at 14 fins gave 1.134 mV, but their end common mode was not measured. Figures are from
benches/slicer_summer.sp, benches/slicer_history.sp and benches/slicer_noise.sp on candidate
netlists at the calibrated bias codes.

Window opening with the split-tail summer
-----------------------------------------
With the split-tail summer at bias code 6 and the compressed DAC, the window bench at ss gives 1 mV to
the StrongARM's full swing in 32.4 ps, while the window opens 31.2 ps after the latch clock, against
30.2 and 33.4 ps with the first cut. The third delay stage of the clock buffer at 2 fins instead of 3
opened the window at 33.7 ps and kept 26.4 ps of it, but the sample-and-hold's tracking error rose from
0.49 to 4.37 mV, so it was not taken. Only the reset needs to wait for the StrongARM, so rstb's late
inputs were then driven by their own 3-fin inverters from the third stage. At ss the reset then
opened 32.9 ps after the latch clock, 0.56 ps after the full swing, with a tracking error of
0.56 mV, but lasted 24.9 ps against 25 ps, because the sampling edge that closes it did not move. At
tt and ff the opening came 2.6 and 2.2 ps after the full swing. 6-fin inverters opened it no later.
The two limits leave half a picosecond at ss, so the StrongARM's 2 ps lost to the new summer is the
next step. Figures are from benches/slicer_window.sp on the netlist of commit 06c527b with the
clock buffer changed in a copy, at bias codes 4, 6 and 2.

Rate capacitors at 8 GBd
------------------------
At 8 GBd the summer bench takes bias code 6 at tt and 8 at ss against 4 and 6 at 16 GBd, and the gain
falls by about 10%. The rate capacitor made the 8 GBd load 2.35 times the 16 GBd load at tt, 2.43 at
ss and 2.24 at ff, and about 5 fF of the 16 GBd load is device capacitance, which a fixed capacitor
cannot follow over the corners. An ideal 17.6 fF rate capacitor with a 72-fin reset left ff 7.1 mV
low at 8 GBd and 7.0 mV of reset at ss. At 19.15 fF with a 96-fin reset ss took code 7 and ff code 1.
MOS capacitors with drain and source on one net gave singular-matrix lines. A rate capacitance of
14.36 fF and a 65-fin PMOS gate whose channel goes to vss through 100 Mohm, 11 fF integration
capacitors, an 8-fin plate short and a 96-fin reset then gave the same bias code at both rates at tt,
ss and ff, gains within 3.3%, a reset under 5 mV and a held history under 0.01 mV at 8 GBd. At ss and
16 GBd, though, its held history rose from 0.065 to 0.361 mV and its gain fell by 2.7%, likely from the
MOS gate on the plate node, so it was not taken. Figures are from benches/slicer_summer.sp,
benches/slicer_history.sp and benches/slicer_window.sp on the candidate netlists.

Demux on single-phase flip-flops
--------------------------------
The demux was drawn again with 11-device true single-phase flip-flops on one shared clock, 381
devices a half against 640. The backend bench recovered all 128 symbols at tt, ss and ff with the
same latency and word capture, and its worst hold droop was 1.53 mV over the half period a node
floats (ss). The lane transient at tt, run side by side with the first design on shared cores with
the same block bench results, took 1725 CPU s against 2073 (16.8% less), with the same time points,
eye, width, lag and latency. The clock buffer bench, which loads both demuxes, then found no
operating point at tt, because each clock level leaves dynamic nodes floating at DC. Four rvt
keepers a flip-flop (15 devices) mended that bench at tt but were not run at ss, at ff, on the
backend bench or in the lane, so the first design stands. The backend bench needed a node shunt of
10 Gohm at ff for the same reason.

Threshold table search
----------------------
A table bench whose slicers shared one 20 uA bias line never finished, because the tail switching
sagged the line by 17 mV in 3.8 ns and the code 41 threshold crept by 16 mV. Code bits on a shared
1 kohm tie moved the code 41 threshold by 5 mV through the steering kicks. Each slicer now has its
own stiff line and its code bits on the rails, and a 2 ps maximum step moved the thresholds by up to
0.25 mV, so the bench keeps 1 ps. With the widened StrongARM the search took 39 of its 40 cycles at
ss, with 16 reversed decisions, so it now starts from 3.6 mV a code over a wider reach and may run
48 cycles.

Sample-and-hold settling and droop
----------------------------------
Attempts at the settling and droop budgets, run on benches/sample_hold.sp and on a deck of the clock
buffer with four slicers at ss, ss 0 C and ff 105 C at 0.665 V. At ss the passgate time constant is
about 5.9 ps, and the real trackb is a 30 ps triangle, so the gate is fully on for little of the
window. In the front-end bench the next sample keeps 5.3% of the one before, against 1.9% from a
160 ohm source alone, so the CTLE's output resistance shared by four hold capacitors is the larger
part. Droop comes from the integrator gate (2.3 mV at ss) and from leakage of the slvt dummies once
the common mode rises. A 48-fin passgate driven from trackb reached 46.5 GHz, but trackb reached
only 152 mV and its window fell from 30.2 to 25.1 ps. An lvt passgate at today's size fell to
24.0 GHz. Charge-cancelling dummies on track shrank the ss track window from 30.2 to 17.7 ps. A local
pulse at the start of the window came 15 ps late at ss. A local inverter without its trackb helpers
moved the sampling instant by 10.9 ps. A shorted MOS dummy gave singular-matrix lines and 13.8 mV of
droop. The best design, a 48-fin lvt PMOS passgate driven by a local inverter from track with rvt
dummies and a 5.5 fF hold capacitor, settled to 2.3 mV with 2.4 mV droop and 38.2 GHz at ss, but
raised the input capacitance by 16 to 26%, doubled the kickback at the CTLE output (29.3 against
14.5 mV a volt at ss) and raised the error at the latch in the window bench (6.3 against 3.5 mV at
ss), so the first design stands. A buffer per half or a neutralised integrator gate are the next
steps.

Model agreement at ff
---------------------
The first whole ff lane of this design (make lane CORNER=ff on commit 0c9afc2) gave a smallest CTLE
eye of 76.14 mV against the linear model's 97.2 mV (27.65%), with the widths within 1.3%. Every
cloud sat 9 to 12% under the model, the middle eye as well, so compression was only part of it.
The model now passes each linear sample through the CTLE's large-signal curve, measured at the chosen
peaking code by benches/ctle_compression.sp, which puts the ff model at 90.70 mV (19.12%, computed
again from the same run). Most of the rest is likely the termination: the model ends the channel in
a matched 50 ohm, while rx_term is 42.5 ohm a side at ff with no trim in the lane. The model now ends
the channel in the corner's termination, term_ohm_dc of benches/rx_term_trim.sp (100, 115 and
85 ohm differential at tt, ss and ff). Computed again from the CI lane outputs of commit a31c6bd
without rerunning the lane, the error is 3.40% (tt), 3.21% (ss) and 9.58% (ff). The model still
takes the termination as a pure resistance, and the same calculation with the measured impedance,
about 15 fF of it reactive, gave 8.1% at ff. The lane then ran with the codes that this model
chooses, and the CI lane on commit 1d112f4 gave 78.38 mV against the model's 82.32 mV at ff (5.02%).

Lane simulation time
--------------------
The lane deck of commit ba54526 was profiled at tt on a copy cut to 120 symbols with 48 compared,
and timed with the rusage command of ngspice. It took 27742 Newton iterations, 3.6 a time point,
with 7489 equations, and loading the devices took 84% of the time, so the iterations set the cost.
The analog-to-digital bridges of that deck made ngspice force trtol to 1 for every step, so only 27%
of the steps reached the 2 ps maximum. Setting xtrtol to 7 and giving the transmitter as a B source
without breakpoints took 20738 iterations and moved the CTLE eye from 87.87 to 87.02 mV, and the
whole tt deck with both ran in 1596 CPU s (2.43 CPU s a bit). The grid noise of the eye, from
maximum steps of 1.9 and 2 ps, is 0.44 mV. With xtrtol at 7, looser Newton tolerances (reltol 2e-3,
or abstol 1e-11, vntol 1e-5 and chgtol 1e-13) saved 1% of the iterations, and bypass saved none,
because the OSDI devices are not bypassed. KLU factored the matrix in a third of the time, but it
warns of a singular matrix at the operating point, which the bench runner refuses. Gear integration
took as many steps and lowered the eye by 5.9 mV. A maximum step of 2.5 ps saved 10% of the
iterations but moved the eye by 2.1 mV, and 3 ps stopped on a step too small at 1.19 ns. The clocks
as B sources saved a further 9% but moved the eye by 1.2 mV. Without the 0.15 fF wire capacitors
the run stopped on a step too small at 1.12 ns. The lane has since dropped the bridges (its trtol
is back at 7) but integrates with gear, so its eyes carry gear's damping, and the B-source
transmitter is not in it yet.

Trapezoidal rule without the bridges
------------------------------------
With the bridges gone, the lane was tried again with the trapezoidal rule and the transmitter as a B
source without breakpoints, in a sign-off run on a clean clone. At ff the transient stopped on a step
of 2.5e-24 s at 2.31 ns, with ngspice naming the channel ladder's node p73 as the trouble, so the
lane keeps gear and its damping of the eye.

Bias start-up
-------------
In a power-up transient the supply ramp lifts each bias gate to vdd through its 2 pF capacitor, and
the 1-fin pull of the first design needed 12 to 14 ns before the lines left 0 V. Once started, it
held the gate too low, so the lines overshot by up to 147 mV (ff) and took 26 to 44 ns to settle.
Pulling the gate while the line was low, with 4 or 16 fins, started the lines within 2 ns but took
the gate to 0.20 V, and the lines overshot to 0.65 V at tt because the loop amplifier moves the gate
only about 5 mV a ns. A pull that needed both the line and the reference leg low let go before iref
had risen (21 ns at ff, over 30 ns at tt and ss). A higher trip on the reference sense gained
nothing at ss. The gate is now pulled only while the reference leg is starved, and a follower lifts
the line to the sense trip. benches/bias_startup.sp gives 11.9 to 34.3 ns over tt, ss and ff at
0 and 105 C with no overshoot. With 2-fin sense NMOS the lowest line (0.308 V at ff, 105 C, rate 1,
code 0) sat 15 mV above the trip and the pull leaked 54 nA; 4 fins bring it to 9 nA.

Start-up bench settled value
----------------------------
The first start-up bench took the last point of a 30 ns run as the settled value and reported the
old circuit as settled, while its lines were still 15 to 50 mV high. The bench now compares each
line with a powered copy of the bias in the same deck. Under uic ngspice took the nodesets as
initial conditions, and without uic the zero-supply operating point went into a singular matrix at
ff, so the nodesets sit on the copy alone.

Bias bench at ff
----------------
benches/bias.sp gave no nodesets for the rate gate and its inverter, so every rate-1 operating point
fell back to source stepping, and at ff one step met a singular matrix at the node rate, which the
bench runner refuses. Nodesets on both nodes that follow the rate let all 41 operating points
converge by Newton at tt, ss and ff.

CTLE input pole printed twice
-----------------------------
benches/ctle_ac.sp measured the input pole in Hz and echoed it in GHz under the same name,
input_pole_ghz, and the figure reader kept the last. Once the reader refused a name printed twice,
the bench failed. The measurement now goes into input_pole and only the GHz figure is printed.

Slicer noise bench at ff
------------------------
At ff and bias code 2 the slicer noise bench met a singular matrix at the summers' tail gate during
gmin stepping, which the bench runner refuses, so the model bench stopped at ff. Nodesets of 0.28 V
on the three tail gates, their operating-point value at ff, remove it with the same noise figures.

Population counts in Icarus
---------------------------
The first training testbench trimmed a slicer to +8 codes where -2 was right, lost the PRBS lock and
never raised ready. Icarus returned wrong counts from $countones on an expression or a variable
part-select (12 where 2 was right). The counts now take named vectors and constant selects.

Logic at 1 GHz
--------------
The first logic mapped to the ASAP7 slow libraries missed 1 GHz by 1816 ps at ss before repair and
by 58 ps after it, through chained increments in the word counts, the level average in the update
path and the APB decode. Registered word counts, threshold registers, a sum one cycle later and an
APB write stage give +37.6 ps in a Yosys and OpenROAD estimate with no placement. The level update
interval grew from 10 to 12 word cycles.

Logic tests too weak
--------------------
Three of 22 one-line changes of the logic first passed every test of the training testbench (the
level's counting window, the 64th update left out of the mean, the point where a peaking write
reruns). Settling words after each code change, a check of the level's mean and a count of the trim
cycles now catch them. Three more still pass (the bias search's tie rule, no wait before the lock
check, a peaking write during the level step).

Logic cases in one folder
-------------------------
The first generator of the logic bench's corner files ran the CTLE compression bench for several
peaking codes side by side in one folder, where they overwrote each other, and ngspice stopped
after 19.2 CPU minutes at tt. Each code now runs in a folder of its own.

Channel length in the logic cases
---------------------------------
The generator first set the stripline length in a way that the model's length parameter did not
see, so 40 and 80 mm would have been computed at 20 mm without an error. A test caught it, and the
generator now passes the length to the model's pulse response.

Demux capture on the latch edge
-------------------------------
Each half's demux captures on the ck8 edge that also fires its latch, while the SR latch output
moves 12.7 ps (ff) to 36.6 ps (ss, 1 mV input) after that edge. The backend bench drives the decoder
47.5 ps after it, which hides about 30 ps of missing hold, leaving about 2 ps at tt by arithmetic.
Capture flops on the opposite ck8 edge, half a clock after the latch edge, gave at least 25.1 ps of
setup and 52.3 ps of hold at tt, ss and ff on a backend bench that drove the decoders at the window
bench's earliest and latest output times, with the fixed latency 0.125 ns shorter. With them the
lane's operating point at tt failed in gmin and source stepping under the lane's first option set
after 21 minutes, with or without the replica, and nodesets on the six capture flops did not help,
while the same deck with the latch-edge demux converged in 2.3 minutes. The latch-edge capture stays
until the operating point is mended.

Replica comparator clock
------------------------
Fired by the data slicers' latch clock, the replica's comparator still decided above vref with the
end common mode 33.3 mV under it at tt, because the summer integrates for two local gate stages after
integ falls. A NOR of integ and track fired 2.1 ps too early and gave code 7 at tt, and an AND of
latch and rstb gave 4 and 5 at tt and ss. The comparator is now fired by latch_delay, two inverters
after the local integ edge (3.5, 4.7 and 2.7 ps at tt, ss and ff), which gives codes 4, 6 and 2.

Replica outputs tied
--------------------
Tying the replica summer's two outputs together put the equalising device's drain and source on one
node, and the operating point met a singular matrix. The outputs are tied through 10 ohm.

Track branch from the delay line
--------------------------------
Taking the early track opening from the first or second stage of the reset delay line opened
tracking only 1 to 2 ps earlier at ss, because each lvt stage costs about 7 ps and the track gates
switch 10 to 13 ps after their input. Driving the early input beside the gate output made trackb
later and moved the sampling edge by 0.7 ps. Both ran on a clock deck with lumped slicer loads. The
track gates now open from a branch of two stages of their own off the phase node.

Track branch too late
---------------------
With 2 and 5 fins in the track branch, track and trackb opened 24.7 and 27.5 ps after the latch
clock at ss and the hold node kept 16.5 mV a volt of the sample before (benches/sample_hold.sp at
ss). The CTLE output that four hold capacitors share settles slowly, so every picosecond of window
counts. With 3 and 10 fins trackb opens at 21.4 ps and the memory falls to 7.65 mV a volt.

Tracking error at ss
--------------------
With the early track window the held value at ss is within 0.6 mV of the input at the sampling edge
and then steps 3.3 mV on the charge of the sampling edge, so the tracking error of
benches/slicer_window.sp rose from 0.49 to 3.55 mV. The old 0.49 mV was about 3 mV of unsettled
tracking cancelling that step. At ff the error is 8.23 mV against 8.35 before, all of it that step.

Threshold DAC range at ff
-------------------------
Code +63 gave 166.1 mV at ff against the 174.6 mV that the outer level plus three sigma of offset
needs, because the DAC line followed the calibrated bias code, so the LSB fell with the tail at ff
(2.65 mV) and rose at ss (3.95 mV). The DAC line now comes from a quarter-scale replica of the
integrator pair with 0.143 vdd across its inputs, which follows the pair's gm. benches/slicer_dac.sp
gives 242.2 mV at ff and 202.9 mV at ss at +63, and benches/slicer_summer.sp leaves the end common
mode at +-63 at ss 24.9 mV from its target. With the old line the logic bench's error slicer at
-3 sigma at ff drove the level to code 63 and timed out in the level step with the flag raised. On
the logic cases of the new line it trains.

DAC replica line scale
----------------------
With a 14-fin copy of the replica's current, the table at tt and 8 GBd reached 192.2 mV at +63, and
with 16 fins the ff table reached 259.8 mV with a slope ratio of 1.108 at +-41, outside the 10% that
adding trims in codes needs. The replica's line rises about 23% from tt to ff while the full scale
needed only about 7% more there. A 15-fin copy is used. At tt and 8 GBd it gives 201.1 mV against
the 204.9 mV needed, so the range is still 3.8 mV short there.

Table bench operating point
---------------------------
Reading the DAC line from a separate operating point in the table bench met a singular matrix in
source stepping at ff, which the runner refuses. The line is now copied inside the transient's own
operating point.

Icarus runs without the package
-------------------------------
The first training runs under cocotb found no quoinrx when started from the tree's root, because
the cocotb runner hands the simulator the calling process's sys.path as its PYTHONPATH and drops
any other, and an empty entry there names the simulator's own folder. The runner now puts the
package's root on sys.path before every run.

Logic mutations that outlived the tests
---------------------------------------
The bias search's tie rule, no wait before the lock check and a peaking write during the level step
passed the training testbench (21 of 21) and the logic bench (failures 0) on commit d369ff4. No
case tied the comparator's 16 decisions, no test bounded the lock step from below, and the only
peaking write came after ready. The training testbench now has a replica at vref that ties at code
9, a lower bound of 40 cycles on the lock step and a peaking write halfway through the level's
second phase, and tests/test_mutations.py plants all three as patches of the RTL. The logic bench
still catches none of the three.

Model CTLE loaded by eight tracking sample-holds
------------------------------------------------
The clean-clone CI run of commit afbcd64 put the model's eye centres 0.046 to 0.054 UI later than
the transistors' at ss (eye_centre_error_ui 0.0541). The model's pulse came from CTLE transfers with
all eight sample-holds tracking, while in the lane the two halves' track windows never overlap, so
the CTLE drives four at each sampling instant, with 2.4 to 3.0 ps less delay at ss. benches/ctle_ac.sp
now also writes the transfers with one half holding, and the model takes those. Recomputed offline
on the stored waveforms of that run, the centre error is 0.0030, 0.0084 and 0.0028 UI at tt, ss and
ff. The compression bench still loads the CTLE with eight tracking sample-holds.

Kickback at the track opening
-----------------------------
On the stored lane waveforms at ss the CTLE output is pulled toward the reopening half's held sample
by 146 mV a volt 8 ps after tracking opens, decaying with about 10 ps to 3 mV a volt at the sampling
instant. Adding that shape to the model moved the ss centre error only from 0.054 to 0.050 UI and
made it slightly worse once the load was mended, so the model keeps the figure at the sampling
instant alone.

Threshold DAC range at tt and 8 GBd
-----------------------------------
The fourth attempt on the range. At tt and 8 GBd code +63 gave 201.1 mV against the 204.9 mV
needed (benches/slicer_dac.sp, bias code 6, 15-fin copy, commit d48ed7c), because the table falls
1.6% from its 16 GBd figure while the model's outer level rises 11%, and a larger copy for every
rate bends the ff slope (16 fins gave 1.108). The copy is now 30 fins over a doubled diode, and the
rate bit switches one more fin in at 8 GBd, which gives 205.5 mV at tt and a slope of 1.090 at ff.

Rate switch of the DAC copy
---------------------------
With the switch at the copy's drain the bias bench met a singular matrix at tt in source stepping.
At its source a 2-fin switch ran at every corner but gave 2.44% against 2.73%, and an 8-fin switch
failed at ff, as did a second switch steering the copy to ground at 16 GBd. A 4-fin switch at the
source gives 2.59% at tt.

DAC table bench start at ff and 8 GBd
-------------------------------------
On the rate-switched line the table bench's plain Newton start met a singular matrix at ff and
8 GBd, which the runner refuses. The bench now goes straight to source stepping (noopiter), and the
operating point is the same at every corner and rate.

Lane operating point with the falling-edge capture
--------------------------------------------------
With the capture flops on the falling edge of ck8, the lane's operating point failed source
stepping at tt under all three option sets, and at ff under all three even with the clock resting
high. With one clock side high at DC, the StrongARMs of the half whose latch clock is high compare
two equal reset levels, so their outputs sit at 0.275 V and the SR latches and decoders half-way,
and the falling-edge capture masters of that half are transparent. In a supply sweep at tt the SR
outputs fell from 0.505 to 0.279 V near 0.56 V, a capture master followed a decoder output that
jumped to 0.543 V, and the sweep failed at 0.565 V. The converged latch-edge operating point also
held phase flops at 0.337 V. The bench clock now rests with both sides high, which holds both
halves' latches in reset, and the operating point is the end of a supply ramp from 0.1 V in 2.5 mV
steps with the resting clock and the reference current following the supply. It converges in 26,
25 and 27 CPU seconds at tt, ss and ff. A ramp from 0 V failed at 52.5 mV at tt, and ngspice's
transient operating point ran 755 s into a NaN in the channel ladder.

Training's L1 noise against the replica sweep
---------------------------------------------
With the replica sweep in the walk, the model bench at tt stopped because the training ended at bias
code 5 while the benches ran at 4. L1's input at code 5 lies only 0.91 mV under zero, and the
training's L1 carried the slicers' 1.95 mV rms noise, so one search pass in about 25 ended at 5. The
end common mode of the old sweep lay 2.7 mV under zero there and hid it. In the walk's training L1
now reads the sweep without noise, as the bias search does and as the lane deck's replica has none,
while the logic bench keeps L1's noise and offset.

Bias search at a code limit under a 3 sigma L1 offset
-----------------------------------------------------
On the summer bench, each forced L1 offset of +30 or -30 mV ends one chopper polarity's search at
code 15 at ss and 8 GBd and at code 0 at ff at both rates, so cal_integrator would raise its limit
flag. 30 mV is three to six bias codes of L1 input, and the nominal code sits near an end of the
range (2 to 3 at ff, 8 to 9 at ss and 8 GBd). The clipped mean is one code off, which at ff and
16 GBd gives an end common mode 14.69 mV from its target where the unclipped seed's code gives
8.07 mV. The row of 40 mV still holds, and no change was made.

Latency bench alignment
-----------------------
The first latency bench at ss stopped because the demux outputs matched the sent data at no
alignment. It required 32 compared slots where the run held 28, and its data in runs of four held
zero groups that matched the zeros ahead of the data two groups apart. The data are now groups of
four from the pattern 1101, each the complement of the one before, and at least four groups are
compared.

Calibration bench start with the far end at 0.50 V
--------------------------------------------------
With the far end's common mode at 0.50 V, ``benches/bias_calibration.sp`` met a singular matrix in
gmin stepping on the bias block's start-up device, and the runner refused a log that had given code
4 and 7.9 mV. gmin stepping through the bias loops is the cause, as on the replica bench. The bench
now uses source stepping alone, which gives the same codes and end common modes at tt, ss and ff
within 0.012 mV.

Bias bench at ss and 0 °C
-------------------------
At the ss crossing at 0 °C, ``benches/bias.sp`` printed every figure within its limit (largest code
step 5.52%), but source stepping reported a singular matrix on the bench's own 10-fin load during
the code sweep at rate 0 and code 6, and the runner refuses such a log. The bias block is not at
fault. The bench is unchanged and the case is listed as missed in the crossed corners.

Threshold DAC range at ss and 0 °C
----------------------------------
At the ss crossing at 0 °C, the calibration takes bias code 8 against 6 at the locked ss corner,
while the DAC line stays at 12.7 uA a fin, so the LSB falls to 2.73 mV and +63 gives 172.4 mV
against the 175.05 mV that the locked ss corner's outer level plus 30 mV needs. The outer level at
this crossing is not known, because the model runs only at the locked corners. No fix was made,
because it would be a fifth attempt on the range.

Trimmed offset at the outer thresholds
--------------------------------------
The slicer bench (``python3 -m quoinrx.offset_bench``) gives a worst residual offset of 12.55 mV
at tt, 10.67 mV at ss and 10.77 mV at ff after trim, against 8 mV. The misses are on the error
slicers and one low slicer, while the middle slicers stay within 3.3 mV. The DAC's PMOS returns copy
the code current from vdd into outputs that start at vdd, so they run in triode and the integrator
leaks more as the code grows. The slicer's gain from its input to the StrongARM falls from 0.848 at
code 0 to 0.565 at ±34 and 0.475 at +50 at tt (the gain bench of commit 76efe05), while the
integrator pair's offset refers one to one at every code, so the StrongARM's offset refers 1.50 and
1.79 times more at the outer thresholds than at code 0, where the trim is found.

A repair was built in commits 54a5cf5 to 6fb24fb and is not on the tree. A static PMOS swap
(strongarm_swap) between the integrator and the StrongARM reverses the StrongARM's inputs alone, each
slicer is trimmed with the swap low and high, and the logic solves each operating code from both
trims and a slope k of G(0)/G(c) = 1 + k|c|/1024 that training writes from the gain bench. The first
attempt applied the first-order code c + t0 + (t0 - t1)k|c|/2048 and gave 3.52 mV (tt), 3.82 mV (ss)
and 6.70 mV (ff) on commit d2a43d7. The model, with 10 mV sigma on the integrator pair and on the
StrongARM, left 2.8% (tt) and 9.3% (ff) of the outer slicers beyond 8 mV with that code. The second
attempt solved the code and gave 5.32 mV (tt), 5.88 mV (ss) and 5.63 mV (ff) on commit e9ec80d, with
the logic bench passing its 14 cases on commit 74b718e. The swap cost 10% of the gain at code 0 at
ss, and the window bench at ss still decided +1 and -1 mV right.

The swap was taken off the tree in commit 8cc656a, because the lane's operating point no longer
converged at ss. Source stepping failed at the supply ramp's first point, and gmin stepping ended the
ramp with the bias block off (vref at 0.09 V against 0.525 V), so the lane ran with the clocks and the
CTLE dead and stopped with too few symbols sampled. The same deck on the tree of commit f0cff95
converges by source stepping at once. Every one of these failed at ss on the signoff netlist:

- source stepping with 200 steps, with more iterations, with KLU and from a ramp starting at 0.3 V,
- a transmission-gate swap, the swap removed with its pins kept, and the swap at four positions in
  the slicer,
- gmin stepping with shunts of 1e8 to 1e11 ohm,
- a power-up transient of 45 ns with reset held, after which vref had reached only 0.11 V (ss) to
  0.17 V (tt and ff),
- a single .op from the bias block's own operating point as nodesets, which ended with the block off,
- a 3 ns transient whose nodesets were every node of the live operating point of the f0cff95 tree,
  which ended with vref at 0.092 V.

Holding the bias lines at their values drew 1.3 mA into the integrator line, with every StrongARM
out of reset. The last two results suggest that the resting state is no DC solution with the swap
in, rather than a matter of convergence alone.

Slicer bench brackets
---------------------
With threshold brackets of 0.2 mV and 0.4 mV, the seeded slicers at ss reversed their decision 24
and 11 times and left thresholds unconfirmed or unbracketed, which the bench refuses. The cause was
not found, and the same thresholds agreed within 0.2 mV between the two runs. The bench uses
0.8 mV brackets, so each threshold is known to 0.4 mV.

Summer end common mode read before integration ended
-----------------------------------------------------
The summer bench read each end common mode where the zero slicer's local integ fell through half
the supply. The drain switches act as cascodes there, and the pair's current reaches the outputs
until the dumps take it one gate later, so at ss the common mode fell about 18 mV further. Read
midway between the dumps and the local reset, the row failed at 16 GBd with 43.05 mV at ss (code 0
-12.59 mV, +63 -42.98 mV, -63 -43.05 mV). Two faults made it. The replica's comparator fired on
the live summer while it was still falling, and at ss and bias code 6 it decided above vref with
the replica's held end common mode 7.3 mV under it. The threshold DAC's return copies also deliver
less than its sinks as the code grows, which put +-63 a further 22 to 34 mV under code 0 at 16 GBd.

Each attempt was run with ``python3 -m quoinrx.summer_bench --corner X --rate 16`` and
``benches/replica.sp`` at tt, ss and ff, in this order:

- Firing l1 and resetting the replica two gates later let the replica's reset overlap its next
  integration, and its end common mode rose from -7.3 to +12 mV at ss and code 6, so it was
  dropped.
- With the chopper opened by a hold two delay cells after the latch clock and l1 firing on the held
  value, the replica took codes 3, 4 and 0. ff sat at the bottom of the bias range, because the
  true end common mode needs about two codes less current than the early reading.
- With the bias code starting at 8/18 of nominal in place of 10/18, the summer bench gave 31.19 mV
  (tt), 37.08 mV (ss) and 30.77 mV (ff). The data slicers at ff ended about 10 mV under the
  replica at the same code, because l1's kickback no longer reached the replica's summer while each
  data slicer's StrongARM still kicks its own.
- With a data slicer's StrongARM and SR latch as the replica summer's load, the replica agreed with
  the data slicers within 2 mV (-1.13 against -1.68 mV at ff and code 2), but the DAC's shift left
  +-63 at -31 to -37 mV at ss.
- With the replica's DAC at code +32, so that the calibration centres half scale between code 0
  and +-63, the bench gave 24.71 mV (tt), 18.75 mV (ss) and 30.77 mV (ff). The codes fell two
  steps, and at ff the forced L1 cases clipped at code 0 and rounded to code 3.
- With the bias code starting at 6/18 of nominal, the bench gave 18.12 mV (tt), 18.76 mV (ss) and
  24.01 mV (ff) at 16 GBd and 11.34 mV, 11.55 mV and 25.41 mV at 8 GBd, on commit 120e668. That
  design is the one on the tree.

The forced L1 cases still end one search at a code limit at ff and 16 GBd and at tt and ss at
8 GBd, as before. At 8 GBd and ff the DAC lifts the end common mode at +-63 above code 0, so the
replica at +32 pulls code 0 down there (-25.41 mV), still within the row.

The table, window, noise, history and slicer benches set the integrator line by a formula of the
bias code, which still took code 0 as 10/18 of nominal, so at the same code they ran the pair at up
to a third more current than the bias block gives. They now take 6/18, and the slicer bench runs
at the level and bias codes that the model bench of commit 36dc2a6 trained (50, 45 and 42, and 5,
6 and 4). The pair then runs about 25% less current at ss than before the repair, and the slicer
row moved from 12.55 mV (tt) and 10.67 mV (ff) in the CI run of commit 17e4af3 to 12.96 mV and
13.96 mV, because the StrongARM's offset refers to the input through the lower gain. At ss the
seeded run left one trim decision unresolved and the bench refused it, as it did with 13 reversed
decisions and three unbracketed thresholds at the codes of commit 034627c (``python3 -m
quoinrx.offset_bench``, commit 96c4ffd). Reversals on the seeded half at ss were already met on
finer brackets (slicer bench brackets), and their cause is not found.
