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
