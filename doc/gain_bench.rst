Slicer gain bench
=================

The slicer gain bench measures the gain G from a slicer's input to its StrongARM's input at the
threshold codes that the data and error slicers run at, and gives the register k of
G(0)/G(c) = 1 + k·|c|/1024, through which the logic applies the StrongARM's share of the trimmed
offset. G falls as the code grows, because the DAC's PMOS returns run in triode near vdd and make
the integrator leak. ``python3 -m quoinrx.gain_bench --corner ss --rate 16`` (``make gain CORNER=ss
RATE=16``) runs it into ``build/gain/ss``. It exits non-zero with one ``error:`` line when a
simulation or a measurement fails, a figure is missing or garbled, or a slicer's points do not cross
zero or are not monotonic. ``blocks.slicer_gains`` runs the same deck at a given bias code and rate
for the model bench, and ``blocks.strongarm_slope`` gives k from its gains.

Circuit
-------

``benches/slicer_gain.sp`` holds the bias block at the corner's bias code, with its integrator and
DAC lines wired to four slicers as in rx_top, and no controlled source anywhere. The slicers run at
signed codes 0, +34, -34 and +50 with the swap low. Each has the decoder's inverters on q and qb, its
clocks through 50 ohm from pulse sources with 10 ps edges, and its input from a PWL source through
160 ohm a side, the CTLE's load resistance, at the CTLE's output common mode of vdd - 0.15 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Integrator bias code
     - tt
     - ss
     - ff
   * - 16 GBd, the model bench's trained codes on commit ea8908e
     - 4
     - 6
     - 2
   * - 8 GBd, the summer bench's codes
     - 6
     - 8
     - 3

At 8 GBd the rate bit is high and the unit interval is doubled.

Measurement
-----------

Each slicer's differential input rises through five levels 20 mV apart, from 40 mV under to 40 mV
over a centre of 3.4 mV a code, which holds the threshold at every corner. The lowest level is held for three periods from the operating point
and each level after it for two. A step starts 5 ps after the latch clock's mid-rise and takes
10 ps, so it ends before the next track window opens. In the second period of each level the deck
reads v(sense_p) - v(sense_n) and the applied input at the latch clock's mid-rise at the slicer's own
latch pin. A failed measurement fails the run.

The runner finds where the sensed differential crosses zero between two neighbouring levels. It fits
a quadratic through the three levels centred on the one nearest that crossing, takes its zero
between the two levels, and takes G as the quadratic's slope there. A line is found exactly. The
inputs must rise and the sensed differential must rise or fall from level to level, and G must be
positive. k is the least-squares slope through zero of G(0)/G(c) - 1 against |c| over codes +34,
-34 and +50, in units of 1/1024 a code, rounded to an integer.

Printed figures
---------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - gain_code_0, gain_code_34, gain_code_minus_34, gain_code_50
     - G at each code, from the slicer's input to the StrongARM's input.
   * - ratio_34, ratio_minus_34, ratio_50
     - G(0)/G(c).
   * - strongarm_slope
     - k, the register's value.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (schematic)
     - tt
     - ss
     - ff
     - tt, 8 GBd
   * - gain_code_0
     - 0.848
     - 0.619
     - 0.994
     - 0.881
   * - gain_code_34, gain_code_minus_34
     - 0.565, 0.565
     - 0.468, 0.468
     - 0.578, 0.578
     - 0.596, 0.596
   * - gain_code_50
     - 0.475
     - 0.422
     - 0.425
     - 0.499
   * - ratio_34, ratio_50
     - 1.502, 1.786
     - 1.322, 1.469
     - 1.721, 2.341
     - 1.480, 1.768
   * - strongarm_slope
     - 16
     - 10
     - 25
     - 15

The tt column at 16 GBd ran on commit 76efe05 and the others on commit 35f4098, which adds the
8 GBd bias codes to the deck and leaves the circuit alone. The line 1 + k·|c|/1024 with the rounded k
lies within 2% of G(0)/G(c) at tt and ss. At ff the ratio grows faster than linearly with |c|, and
the line is 6.3% high at ±34 and 5.1% low at +50. k at ff is two and a half times k at ss.

The swap's PMOS size was set at ss by hand runs of this deck with copies of the cell, and with the
slicer as it was before the swap, on commit f0cff95, read at its integrator outputs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Swap at ss (schematic)
     - gain_code_0
     - sensed at +40 mV, code 0 (mV)
     - strongarm_slope
   * - none
     - 0.687
     - 27.26
     - 10
   * - 2 fins
     - 0.604
     - 23.96
     - 10
   * - 4 fins
     - 0.619
     - 24.58
     - 10
   * - 8 fins
     - 0.624
     - 24.76
     - 10

With 4 fins the integrator outputs themselves give 0.671 at code 0, so a quarter of the loss is the
swap's load on them and the rest lies between them and the StrongARM's inputs at the latch edge. 4
fins are kept, since 8 take back only 0.8% of the gain for twice the load.
