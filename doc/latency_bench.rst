Latency bench
=============

The latency bench measures the delay from a symbol's arrival at the pads to the word register. Its
transistor part runs from the pads through rx_term, the CTLE, half a's four slicers, its
thermometer decoder and its demux to the demux outputs. rx_word then adds fixed cycles of ck1, which
the bench takes from the RTL rather than simulating. ``python3 -m quoinrx.latency_bench --corner ss``
runs it by hand into ``build/latency/ss``, and signoff runs it as the command bench ``latency``. It
exits non-zero with a one-line ``error:`` when a simulation fails or a figure cannot be read.

Deck
----

``benches/latency.sp`` holds the circuit, and the Python adds the far end's source, the bench
clock, the reset and the integrator bias code. The deck has the channel, rx_term, the CTLE at peaking
code 2, bias, clock_buffer, clock_divider and half a. Half b is reduced to its four sample-holds on
the CTLE, and the clock pins of half b and the replica are capacitors at the slicer loads bench's
figures. Every slicer of half a sits at code 0, so each one decides the sign. The pattern uses only
the levels -3 and +3, and the msb and error bit of each slot then carry the data while the lsb stays
low.

Flow
----

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Work
   * - 1
     - The replica sweep and cal_integrator in Icarus give the bias code, as in the model bench.
   * - 2
     - The operating point is the end of a supply ramp with the bench clock at rest, as in the lane,
       with the far end already at -3.
   * - 3
     - A short probe run sends one isolated +3 symbol and reads its pulse peak at the CTLE output and
       the falling edges of track_a.
   * - 4
     - The main run places the first data symbol so that its CTLE peak falls on a track_a edge after
       the demux has started. An isolated +3 marker on a half b symbol comes first, and its pulse
       peak at the pads is the arrival of every symbol, one unit interval apart. The data follows as
       groups of four half a symbols, each group the complement of the one before.
   * - 5
     - The demux outputs are read at every crossing of ck1, as rx_word reads them, and matched to the
       data. Exactly one alignment must match with no wrong bit, including the group of zeros before
       the data.
   * - 6
     - For each group taken at a falling edge of ck1, the early half of a word, the bench takes the
       later crossing of slot 0's msb and error bit less the pad arrival of that slot's symbol. Slot
       0 of half a's early group holds the first and oldest symbol of the word. The largest of these
       delays is the transistor part.

rx_word takes the early group into its early register at the falling edge of ck1, a quarter cycle
after the demux loads it, and into the word register at the next rising edge. The bench adds
``RTL_CYCLES`` of a 1 GHz cycle for this and prints the time that the transistor ck1 actually
takes beside it.

Printed figures
---------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - latency_ns
     - Transistor part plus the fixed RTL cycles, the figure of the latency rows.
   * - pad_to_demux_ns
     - Transistor part, from the pad arrival to slot 0 of the demux outputs.
   * - rtl_cycles
     - Fixed cycles of ck1 from the demux outputs to the word register.
   * - demux_to_word_clock_ns
     - Time from the same demux output crossing to the next rising crossing of the transistor ck1.
   * - pad_to_word_clock_ns
     - Pad arrival to that ck1 edge, the definition that the lane's latency uses.
   * - pad_arrival_ps
     - Far-end symbol start to the marker's pulse peak at the pads.
   * - sampling_after_ctle_peak_ps
     - The first data symbol's sampling instant less its CTLE peak.
   * - words_measured
     - Early groups measured.
   * - bias_code
     - Integrator bias code of step 1.

The planted fault ``tests/faults/demux_flop_open_master.patch`` swaps the clock pair of the demux
flip-flop's master pass gate. ``tests/test_demux_flop.py`` catches it in a one-flip-flop deck of a
few seconds.
