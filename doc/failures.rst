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
