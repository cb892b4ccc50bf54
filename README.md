# quoinrx

quoinrx is a 32 Gb/s PAM4 receiver slice for chiplet links on an organic package. It receives
16 GBd PAM4 with half-rate clocking from an 8 GHz clock supplied by the platform, and delivers a
32-bit word at 1 GHz with no CDR, elastic buffer or FEC, so its latency is fixed. It is a
pre-layout transistor-level design on the ASAP7 predictive FinFET models at 0.70 V ±5% over 0 to
105 °C. Each of its two half-rate paths has three data slicers and one error slicer, each a
passgate sample-and-hold ahead of a current-integrating summer with a 6-bit threshold DAC, a
StrongARM latch and an SR latch. The receiver trains itself: rx_logic calibrates the integrator
bias on a replica summer, trims every slicer's offset and finds the outer level, and raises ready
only once its PRBS7 checker has locked on the trained thresholds.

```
 padp/padn -> rx_term -> ctle --+--> half A: 4 x slicer -> thermometer_decoder -> demux_1to4 --+
   (100 ohm, trim)  (3-bit      |    (falling edge of ck)                                      |
                     peaking)   +--> half B: 4 x slicer -> thermometer_decoder -> demux_1to4 --+--> rx_logic
                                |                                                 2 GHz        |    (rx_word, training,
                                +--> replica (comparator L1 behind cal_chopper, against vref)  |    regs, PRBS7) 1 GHz
 slicer = sample_hold -> integrator (+ threshold_dac) -> strongarm -> sr_latch
 ckp/ckn 8 GHz -> clock_buffer (integ, latch, rstb, track per half) -> clock_divider (4, 2, 1 GHz)
 iref -> bias (ctle tail, integrator code, DAC line from a replica pair, vref, vcm)
```

## Results

Every figure below says whether it is a schematic figure, simulated in ngspice on the ASAP7 models
(no layout exists), or a model figure. The lane, model, logic, slicer, summer and latency
figures come from `bash .ci/run` (`make check`, which runs `signoff run signoff/quoinrx.toml`) on a
clean clone of commit 57f04ba, which ended in SIGNOFF OPEN with exit 0, 13 of 17 rows met and the
three planted faults caught. The slicer bench takes the level codes that the model bench trained in
the CI run of commit 36dc2a6, which gave the same lane, model and summer figures.

The lane bench (`make lane CORNER=...`, the command `python3 -m quoinrx.lane` that `signoff` runs)
first walks the corner through the model bench's flow: the input of the replica's comparator at its
own clock edge at every bias code, from the deck of `benches/replica.sp`, cal_integrator in Icarus
on it, the block benches at the bias code found, the statistical eye,
which chooses the peaking code and the sampling phase, and rx_logic trained in Icarus from reset to
ready. It then runs the transistor deck of the corner on exactly the codes that rx_logic trained,
each half on its own, with the replica in the deck and chop held low. Its operating point is the end
of a supply ramp with the bench clock resting high on both sides, which holds both halves' latches
in reset, and the clock starts with the first fall of ckn. It sends 328 PAM4 PRBS7
symbols (656 bits) from the far-end transmitter through the channel and compares 256 of them with
the words out of rx_word. The deck carries no mismatch, so the model that trains it takes each
slicer's offset without mismatch, as the table bench measures it. A run of 256 symbols proves no
low error rate. The lane integrates with gear, which on a short tt deck lowered the CTLE eye by
5.9 mV against the trapezoidal rule (design failures).

| Lane figure (schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| symbols compared, errors | 256, 0 | 256, 0 | 256, 0 | at least 254, none |
| peaking code, integrator bias code | 1, 5 | 2, 6 | 1, 4 | |
| threshold codes of half a, low, mid, high, error | -34, -1, 33, 49 | -31, -1, 29, 44 | -28, -1, 27, 41 | |
| termination, differential (ohm) | 100 | 115 | 85 | |
| smallest CTLE eye, transistors (mV) | 81.78 | 71.75 | 79.93 | at least 30 at ss |
| smallest CTLE eye, model (mV) | 84.30 | 73.79 | 82.61 | |
| model error (%) | 3.09 | 2.84 | 3.35 | at most 20 |
| CTLE eye width, transistors and model (UI) | 0.666, 0.682 | 0.630, 0.649 | 0.664, 0.703 | |
| largest eye centre difference, model against transistors (UI) | 0.004 | 0.012 | 0.005 | 0.05 in the plan |
| cursor 2 UI back, transistors and model (mV) | -1.14, -1.21 | -1.50, -1.59 | -1.22, -1.26 | |
| lag (symbols) | -14 | -14 | -14 | one value |
| pad to word (ns) | 1.345 | 1.354 | 1.339 | |
| energy (pJ/bit) | 0.201 | 0.170 | 0.238 | at most 0.6 at tt |

The model bench (`make eye CORNER=...`, the command `python3 -m quoinrx.model_bench`) measures only
the blocks that the model reads and prints the statistical eye at 1e-12. It is an estimate with the
specification's 0.5 mV rms input noise and 0.01 UI rms jitter, the held node's memory and the
kickback of `benches/sample_hold.sp`, every cursor of the pulse over the PRBS7 period, and the
specification's 8 mV of residual offset taken twice off the height, because benches share no
results. The eye covers the symbol sequences of the PRBS7 pattern only, not random data. It is
printed again with the worst slicer noise of `benches/slicer_noise.sp` at that corner. `make eye`
also draws the bathtub of the three eyes against the sampling phase.

| Model bench figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| eye height at 1e-12 over the PRBS7 pattern, net of offset (mV) | 60.28 | 51.65 | 58.94 | at least 10 at ss |
| eye width at 1e-12 over the PRBS7 pattern (UI) | 0.476 | 0.441 | 0.499 | at least 0.2 at ss |
| the same with the slicer noise (mV, UI) | 40.01, 0.416 | 26.42, 0.334 | 39.84, 0.448 | |
| reset to ready at 16 GBd (us) | 1.857 | 1.833 | 1.785 | at most 5 |

The slicer, summer and latency benches are command benches that `signoff` runs at each corner of
their rows. The slicer bench (`python3 -m quoinrx.offset_bench`) trims eleven seeded slicers and a
forced error slicer at -3 sigma behind rx_term and the CTLE in trim, with the far end sending, by
cal_offset's search, and measures each at its operating threshold. Mismatch is drawn with
delvtrand at 7.07 mV on each device of the integrator's input pair and the StrongARM's input, latch
and load pairs (10 mV a pair). The summer bench (`python3 -m quoinrx.summer_bench`) runs
cal_integrator's search in both chopper polarities on the replica with L1 mismatch, over two seeds
and forced L1 offsets of +3 and -3 sigma, and measures a data slicer's end common mode at codes 0
and +-63 at the CTLE's output common mode. The latency bench (`python3 -m quoinrx.latency_bench`)
measures half a from the pads to its demux outputs and adds rx_word's fixed 0.75 cycle.

| Bench row (schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| slicer offset after trim, worst of the seeds and the forced case (mV) | 12.96 | refused | 13.96 | at most 8 |
| end common mode from its target after calibration, 16 GBd (mV) | 18.12 | 18.76 | 24.01 | within 40 |
| end common mode from its target after calibration, 8 GBd (mV) | 11.34 | 11.55 | 25.41 | within 40 |
| pad to word register (ns) | | 1.357 | | at most 3.0 at ss (stretch 2.5) |

The slicer row is missed at tt and ff on the error slicers, because the StrongARM's offset refers
to the input through a lower integrator gain at the outer thresholds than at code 0, where the trim
is found. At ss the bench refuses its seeded run, in which one trim decision was left unresolved
(design failures).

The 8 GBd lane (`make lane CORNER=tt RATE=8`, run once on commit 137d1ff) compared 256 symbols with
no error, with a smallest CTLE eye of 103.90 mV against the model's 104.57 mV, 0.351 pJ/bit and
2.654 ns from pad to word. It trained at peaking code 0 and bias code 6 and took 74.2 CPU minutes.

The logic bench (`python3 -m quoinrx.logic_bench`) runs rx_logic in Icarus under cocotb with its
loops closed around the model's slicers, at tt, ss and ff from the files that
`python3 -m quoinrx.logic_cases` writes into `tests/cases/`. Its 13 cases cover the 20 mm channel at
every corner, 40 mm, an 80 mm channel that must time out with the flag raised and ready low, L1
offsets of +3 and -3 sigma, an error slicer at -3 sigma at ff, a peaking write after ready, both
orders of a rate write and its clock confirm, a reset in mid-training and APB errors. In the CI run
it gave no failure, with ready 1.833 us after reset in its 20 mm ss case. The reset test gave no unknown output. `doc/logic_bench.rst` gives the cases and
their bounds, and `doc/logic.rst` the logic.

| Block figure (schematic) | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| CTLE peaking at 8 GHz, code 0 to 7 (dB) | -0.06 to 6.18 | -0.40 to 4.99 | 0.12 to 6.68 | 0 to 6 at tt | `benches/ctle_ac.sp` |
| CTLE bandwidth at code 0 with eight sample-holds (GHz) | 27.7 | 22.3 | 34.9 | at least 10 | `benches/ctle_ac.sp` |
| threshold at code +63, 16 GBd (mV) | 204.4 | 202.9 | 242.2 | outer level plus 30 | `benches/slicer_dac.sp` |
| threshold at code +63, 8 GBd (mV) | 205.5 | 204.0 | 242.2 | outer level plus 30 | `benches/slicer_dac.sp` |
| threshold slope at +41 against zero, 16 GBd | 0.999 | 0.935 | 1.086 | within 10% | `benches/slicer_dac.sp` |
| threshold slope at +41 against zero, 8 GBd | 1.007 | 0.961 | 1.090 | within 10% | `benches/slicer_dac.sp` |
| held node's memory of the sample before (mV a volt) | 0.36 | 7.65 | 0.01 | under 10 | `benches/sample_hold.sp` |
| track opening after the latch clock (ps) | 15.6 | 20.6 | 12.8 | after the drain switches | `benches/slicer_window.sp` |
| reset opening and StrongARM full swing after the latch clock (ps) | 23.8, 22.3 | 31.0, 32.4 | 19.5, 18.1 | reset after full swing | `benches/slicer_window.sp` |
| latch input moved by tracking (mV) | 0.0002 | 0.0045 | 0.0001 | under 1 | `benches/slicer_window.sp` |
| replica comparator's bias code, 16 GBd | 5 | 6 | 3 | | `benches/replica.sp` |
| demux capture setup and hold at the slicer's latest and earliest output (ps) | 25.4, 57.7 | 25.8, 52.3 | 25.1, 61.4 | | `benches/backend.sp` |
| DAC noise at +-41, input-referred (mV rms) | | 1.24 | | at most 0.5 | `benches/slicer_noise.sp` |
| channel loss at 8 GHz, pad to pad (dB) | 7.06 | | | 7.0 ±0.2 | `benches/channel_ac.sp` |

The block figures come from `make bench DECK=... CORNER=...` (the table, window and summer benches
with `.param bias_code` at the code that the calibration took on their commits, 4, 6 and 2 at 16 GBd
and 6, 8 and 3 at 8 GBd, and `.param rate`). The outer level plus 30 mV that the range needs is a model figure from the logic
cases' pulses, 184.6, 170.6 and 174.6 mV at 16 GBd and 204.9, 192.8 and 195.3 mV at 8 GBd (tt, ss,
ff). The table figures ran on the rate-switched DAC line of commits e253c2f (tt and ss at 8 GBd) and
3fa4cd3 (ff), and at 16 GBd at tt and ss on commit 82afa77, whose line at 16 GBd is the same. The
the backend figures on commit 45bdd26, the memory and window figures on the
early track window of commit 23e8f66, the replica figures on commit 120e668, the CTLE and channel
figures on commit 06c527b and the noise figure on commit 06c527b with an ideal DAC line. The rows not met, and every part not built, are listed in
`signoff/pending`. The eye plot below is from the first lane design.

![eye at tt](doc/plots/eye_tt.png) ![channel loss](doc/plots/channel_loss.png) ![bathtub at tt](doc/plots/bathtub_tt.png)

The crossed corners (slow and cold, fast and hot at low supply, the passives against the process
and the far end's common mode at 0.40 and 0.50 V) ran once outside CI on each leaf block's shortest
bench, and `doc/corners.rst` records every case. The threshold DAC's range at ss and 0 °C, the
slicer window, the sample-and-hold and the CTLE's peaking miss there, and `signoff/pending` lists
them.

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with OSDI and XSPICE d_cosim, Icarus Verilog, Verilator, git, the ASAP7 kit in `$PDK_ROOT`
(`/opt/pdk` by default) and Python 3.11 with the packages in `requirements.txt` (cocotb among
them). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending`, which `make check` prints.

| Command | Result |
|---|---|
| `make lane CORNER=tt RATE=16` | the model bench's walk, then PAM4 PRBS7 from pad to word on the trained codes through `signoff sim`, printing the symbols compared and the errors; `RATE=8` runs `python3 -m quoinrx.lane --rate 8` directly, as no row judges the 8 GBd lane |
| `make train CORNER=tt RATE=8` | the model bench's walk at that rate: the bias, peaking, level and slicer codes that rx_logic trains in Icarus, and the time to ready |
| `make eye CORNER=tt` | the model bench through `signoff sim`: the statistical eye, every trained code and the time to ready, and the bathtub plot `doc/plots/bathtub_CORNER.png` |
| `make check` | the Verilator lint of rx_logic, the Icarus builds, the tests, `signoff run signoff/quoinrx.toml` and the pending list |
| `make lint` | `verilator --lint-only -Wall` on rx_logic |
| `make blocks CORNER=tt` | every block bench at one corner |
| `make bench DECK=benches/ctle_ac.sp CORNER=ss` | one bench at one corner, in `build/bench/` |
| `make corners` | the crossed corners of `benches/crossings.toml` on each leaf block's shortest bench, a long run outside CI (doc/corners.rst) |
| `make thresholds` | the 8 GBd code-to-threshold table at tt, ss and ff, `doc/tables/thresholds_8gbd.md` |
| `make tables` | the gm/ID and FO4 tables in `doc/tables/` at tt, ss and ff |
| `make channel` | the channel ladder `benches/channel.sp`, its AC check and `doc/plots/channel_loss.png` |
| `python3 -m quoinrx.logic_cases --corner ss` | the logic bench's model file of one corner, in `tests/cases/` |
| `python3 -m quoinrx.logic_bench` | the logic bench and the reset test |

A wrong CORNER (tt, ss or ff) or RATE (16 or 8), or a DECK that does not exist, stops make with one
line that names the valid values, before any recipe runs. `make wireload` and `make datasheet` are not built yet and fail with a message. CI
(`.ci/run`) checks for Python 3.11 and the tools, installs the Python packages and runs
`make check` with an empty HOME.

| CI run | make check wall (min) | .ci/run wall (min) | .ci/run CPU (min) |
|---|---|---|---|
| `bash .ci/run`, eight cores, commit a297923 | 58.8 | 58.9 | 248.4 |
| `bash .ci/run`, eight cores, commit 57f04ba | 68.5 | 68.6 | 273.3 |
| `bash .ci/run`, eight cores, commit 36dc2a6 | 63.7 | 63.8 | 256.5 |
| `bash .ci/run`, eight cores, commit 7f81032 | 47.9 | 47.9 | not measured |
| `bash .ci/run`, eight cores, commit 17e4af3 | 62.4 | 62.4 | 266.8 |
| `bash .ci/run`, eight cores, commit ea8908e | 59.8 | 59.9 | 230.3 |
| `taskset -c 0,1 bash .ci/run`, two cores, commit d369ff4 | 93.3 | 93.4 | 168.3 |

The runs of commits 57f04ba and 36dc2a6 shared the eight cores with up to three other ngspice
runs of a design study for part of their time, so their wall times are long. In the run of 57f04ba
the spec check took 48.3 minutes and the faults check 9.5 minutes, and 835 tests passed. The run of
commit a297923, which changes documents alone, had the cores to itself. It ended in SIGNOFF OPEN
with exit 0, 13 of 17 rows met, the three planted faults caught and 835 tests passed, with every
row's figure as in the run of 57f04ba, and its spec check took 42.3 minutes and its faults check 8.6
minutes. The run of commit 7f81032, whose circuits, benches and logic are those of commit f0cff95, ended in
SIGNOFF OPEN with exit 0, 13 of 17 rows met, the three planted faults caught and 829 tests passed.
Its spec check took 35.4 minutes and its faults check 5.8 minutes, and its CPU time was not
recorded. The run of commit 17e4af3 is the first with the slicer, summer and latency benches and the planted
faults. In it the spec check took 44.4 minutes and the faults check 8.6 minutes, each lane bench 42
to 44 minutes of wall time with its walk, each model bench 12 to 14, each slicer bench 9 to 17,
each summer bench 2 to 3 and the latency bench 5. The earlier runs met 11 of 17 rows and printed
the same lane figures. The two-core run is recorded and not gated, and it ran on an earlier commit
with the latch-edge demux, before the block rows were added, so it is no measure of today's two-core
time. The lane is still above the 16 CPU minutes a corner (1.5 CPU s a bit) that the design aims
at, and make check above the 45 minutes on eight cores. In the run of a297923 .ci/run took 248.4
CPU minutes against the 250 that the design aims at.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, named as its subcircuit, and the parents `slicer`, `half_path`, `replica` and `rx_top` |
| `benches/` | ngspice decks of the blocks, the replica, the channel and the tables |
| `rtl/` | rx_logic and its modules, rx_word with its cosimulation wrapper and the replay bench that runs it on the lane's recorded demux outputs, in SystemVerilog |
| `quoinrx/` | the block measurements, the model and its statistical eye, the training in Icarus, the model, lane and logic benches, the channel and the bench runner |
| `tests/` | pytest tests, with their inputs, the logic cases and the planted mutations in `tests/cases/`, and the patches of the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review, the design failures, the logic, the logic, model, slicer, summer and latency benches, the crossed corners, the tables and the plots |
