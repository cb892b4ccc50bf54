# quoinrx

quoinrx is a 32 Gb/s PAM4 receiver slice for chiplet links on an organic package. It receives
16 GBd PAM4 with half-rate clocking from an 8 GHz clock supplied by the platform, and delivers a
32-bit word at 1 GHz with no CDR, elastic buffer or FEC, so its latency is fixed. It is a
pre-layout transistor-level design on the ASAP7 predictive FinFET models at 0.70 V ±5% over 0 to
105 °C. Each of its two half-rate paths has three data slicers and one error slicer, each a
passgate sample-and-hold ahead of a current-integrating summer with a 6-bit threshold DAC, a
StrongARM latch and an SR latch.

```
 padp/padn -> rx_term -> ctle --+--> half A: 4 x slicer -> thermometer_decoder -> demux_1to4 --+
   (100 ohm, trim)  (3-bit      |    (falling edge of ck)                                      |
                     peaking)   +--> half B: 4 x slicer -> thermometer_decoder -> demux_1to4 --+--> rx_word --> word[31:0]
                                     (falling edge of ckb)                        2 GHz        |    (RTL 2:1)   error[15:0]
 slicer = sample_hold -> integrator (+ threshold_dac) -> strongarm -> sr_latch                  |    1 GHz
 ckp/ckn 8 GHz -> clock_buffer (integ, latch, rstb, track per half) -> clock_divider (4, 2, 1 GHz)
 iref -> bias (ctle tail, integrator and DAC references, vref, vcm)
```

## Results

Every figure below is from the schematic (no layout exists), simulated in ngspice on the ASAP7
models, with `make bench DECK=... CORNER=...`. The lane bench (`make lane CORNER=...`, the command
`python3 -m quoinrx.lane` that `signoff` runs) sends 328 PAM4 PRBS7 symbols (656 bits) from the
far-end transmitter through the channel and compares 256 of them with the words out of rx_word. It
prints the symbols compared, the errors, the lag and latency of the words, the eye height and width
at the CTLE output beside the model's, the cursor 2 UI back, and the energy. The lane figures below
come from the lane bench of `.ci/run` on a clean clone of commit 06c527b, which ended in SIGNOFF
OPEN. The model ends the channel in the termination that `benches/rx_term_trim.sp` measures at the
corner and passes each sample through the CTLE's compression curve of `benches/ctle_compression.sp`.
The lane's codes come from the lane script, and its integrator bias code from
`benches/bias_calibration.sp`, because the calibration logic is not built yet. The
lane integrates with gear, which on a short tt deck lowered the CTLE eye by 5.9 mV against the
trapezoidal rule (design failures). A run of 256 symbols proves no low error rate.

| Lane figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| symbols compared, errors | 256, 0 | 256, 0 | 256, 0 | at least 254, none |
| peaking code | 1 | 2 | 1 | |
| integrator bias code | 4 | 6 | 2 | |
| termination, differential (ohm) | 100 | 115 | 85 | |
| smallest CTLE eye, transistors (mV) | 80.36 | 68.39 | 78.36 | at least 30 at ss |
| smallest CTLE eye, model (mV) | 83.22 | 72.49 | 82.38 | |
| model error (%) | 3.57 | 6.00 | 5.13 | at most 20 |
| CTLE eye width, transistors and model (UI) | 0.622, 0.654 | 0.690, 0.614 | 0.683, 0.683 | |
| cursor 2 UI back, transistors and model (mV) | -1.09, -0.88 | -1.00, -0.97 | -1.21, -1.17 | |
| lag (symbols) | -16 | -16 | -16 | one value |
| pad to word (ns) | 1.472 | 1.482 | 1.465 | |
| energy (pJ/bit) | 0.195 | 0.169 | 0.226 | at most 0.6 at tt |

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| CTLE peaking at 8 GHz, code 0 to 7 (dB) | -0.06 to 6.18 | -0.40 to 4.99 | 0.12 to 6.68 | 0 to 6 at tt | `benches/ctle_ac.sp` |
| CTLE bandwidth at code 0 with eight sample-holds (GHz) | 27.7 | 22.3 | 34.9 | at least 10 | `benches/ctle_ac.sp` |
| threshold table, widest bracket (mV) | 0.165 | 0.180 | 0.186 | at most 0.2 | `benches/slicer_dac.sp` |
| threshold slope at +41 against zero | 0.995 | 0.944 | 1.008 | within 10% | `benches/slicer_dac.sp` |
| threshold at code +63 (mV) | 200.6 | 240.4 | 166.1 | | `benches/slicer_dac.sp` |
| hold capacitor kickback at the CTLE output (mV a volt held) | 6.15 | 15.25 | 1.88 | | `benches/sample_hold.sp` |
| summer end common mode at codes 0 and +-63, worst of both rates (mV) | 14.1 | 32.4 | 12.9 | within 40 | `benches/slicer_summer.sp` |
| DAC noise at +-41, input-referred (mV rms) | | 1.24 | | at most 0.5 | `benches/slicer_noise.sp` |
| StrongARM, 1 mV to full swing (ps) | 22.3 | 32.4 | 18.1 | at most 35 at ss | `benches/slicer_window.sp` |
| reset and track window, opening after the latch clock (ps) | 24.1 | 31.2 | 20.0 | after the StrongARM | `benches/slicer_window.sp` |
| reset and track window, length (ps) | 37.6 | 30.0 | 41.8 | at least 25 at ss | `benches/slicer_window.sp` |
| channel loss at 8 GHz, pad to pad (dB) | 7.06 | | | 7.0 ±0.2 | `benches/channel_ac.sp` |
| bias power-up, slowest line to 2%, worst of 0 and 105 °C (ns) | 22.7 | 34.3 | 16.3 | | `benches/bias_startup.sp` |

The table bench and kickback figures come from their runs inside the lane bench of the same CI run,
at the calibrated bias code. The summer, noise and window figures come from those benches run on
the netlist of commit 06c527b with their bias lines at the calibrated code (`.param bias_code`),
and the bias power-up figures from `make bench DECK=benches/bias_startup.sp` at each corner on the
circuit of commit 8deb73b. The rows not met, and every part not built, are listed in
`signoff/pending`. The model's statistical eye at 1e-12 (0.5 mV rms noise and 0.01 UI rms jitter)
is not built, so no error-rate estimate is given. The eye plot below is from the first lane design.

![eye at tt](doc/plots/eye_tt.png) ![channel loss](doc/plots/channel_loss.png)

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with OSDI and XSPICE d_cosim, Icarus Verilog, the ASAP7 kit in `$PDK_ROOT` (`/opt/pdk` by default)
and Python 3.11 with the packages in `requirements.txt`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which `make check` prints.

| Command | Result |
|---|---|
| `make lane` | PAM4 PRBS7 from pad to word at tt through `signoff sim`, printing the symbols compared and the errors (`CORNER=ss` or `ff` for the other corners) |
| `make check` | the Icarus build of rx_word, the tests, `signoff run signoff/quoinrx.toml` and the pending list |
| `make blocks CORNER=tt` | every block bench at one corner |
| `make bench DECK=benches/ctle_ac.sp CORNER=ss` | one bench at one corner, in `build/bench/` |
| `make tables` | the gm/ID and FO4 tables in `doc/tables/` at tt, ss and ff |
| `make channel` | the channel ladder `benches/channel.sp`, its AC check and `doc/plots/channel_loss.png` |

`make train`, `make eye`, `make wireload` and `make datasheet` are not built yet and fail with a
message. CI (`.ci/run`) installs the Python packages, checks that the tools are present and runs
`make check` with an empty HOME. Two runs on clean clones of commit 06c527b went side by side,
each pinned to its own cores, and both ended in SIGNOFF OPEN with exit 0 and the same lane figures.

| CI run | make check wall (s) | .ci/run wall (min) | .ci/run CPU (min) |
|---|---|---|---|
| `taskset -c 2-7 bash .ci/run`, six cores | 2431 | 40.6 | 137.9 |
| `taskset -c 0,1 bash .ci/run`, two cores | 5054 | 84.3 | 135.1 |

The lane bench runs five block benches side by side, the table bench after the bias calibration
bench, then the CTLE compression bench at the chosen peaking code, the operating point as a plain
.op, and the lane deck from that operating point, and `signoff` runs the corners side by side, as
many as there are cores. The lane bench at ss took 41.9 CPU minutes (`make lane CORNER=ss` on commit
cd637d5, shared cores), block benches included, against the 16 CPU minutes a corner (1.5 CPU s a
bit) that the design aims at.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, named as its subcircuit, and the parents `slicer`, `half_path` and `rx_top` |
| `benches/` | ngspice decks of the blocks, the channel and the tables |
| `rtl/` | rx_word, its cosimulation wrapper and the replay bench that runs it on the lane's recorded demux outputs, in SystemVerilog |
| `quoinrx/` | the lane script, the model, the channel, the measurements and the bench runner |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review, the design failures, the logic rules, the tables and the plots |
