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
models. The lane figures come from the lane bench (`make lane CORNER=...`, the command
`python3 -m quoinrx.lane` run by `signoff`), which sends 328 PAM4 PRBS7 symbols (656 bits) from the
far-end transmitter through the channel and compares 256 of them with the words out of rx_word.
The lane's codes come from the lane script, because the calibration logic is not built yet. A run
of 256 symbols proves no low error rate.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| symbols compared | 256 | 256 | 256 | at least 254 | lane |
| symbol errors | 0 | 0 | 0 | 0 | lane |
| smallest eye at the CTLE output (mV) | 69.9 | 49.0 | 75.6 | at least 30 at ss | lane |
| the same eye from the model, ISI only (mV) | 78.5 | 58.0 | 91.8 | | model, same run |
| model against transistors (%) | 12.2 | 18.2 | 21.4 | at most 20 | lane and model |
| energy, clock buffers included (pJ/bit) | 0.114 | 0.097 | 0.134 | at most 0.6 at tt | lane |
| peaking code chosen by the model | 0 | 0 | 0 | | model |
| CTLE peaking, code 0 to 7 (dB) | 0.83 to 8.35 | -0.04 to 6.50 | 1.41 to 9.28 | 0 to 6 | `benches/ctle_ac.sp` |
| CTLE bandwidth at code 0 with eight sample-holds (GHz) | 22.7 | 17.7 | 28.7 | at least 10 | `benches/ctle_ac.sp` |
| StrongARM, 1 mV to full swing (ps) | 25.5 | 36.5 | 20.0 | at most 40 at ss | `benches/slicer_window.sp` |
| reset and track window (ps) | 38.0 | 30.2 | 42.4 | at least 25 at ss | `benches/clock_buffer.sp` |
| channel loss at 8 GHz, pad to pad (dB) | 7.06 | | | 7.0 ±0.2 | `benches/channel_ac.sp` |

The lane figures are from `python3 -m quoinrx.lane --corner tt` (and `ss`, `ff`), the lane
bench's command run outside `signoff`, and the eye plot is from the tt run (`make plots`). The rows not met, and every part not built,
are listed in `signoff/pending`. The model's statistical eye at 1e-12 (0.5 mV rms noise and
0.01 UI rms jitter) is not built, so no error-rate estimate is given.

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
`make check` with an empty HOME. On an 8-core machine `make check` took 2772 s, almost all of it the
three lane runs, which `signoff` runs side by side at about 47 CPU minutes each.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, named as its subcircuit, and the parents `slicer`, `half_path` and `rx_top` |
| `benches/` | ngspice decks of the blocks, the channel and the tables |
| `rtl/` | rx_word and its cosimulation wrapper in SystemVerilog |
| `quoinrx/` | the lane script, the model, the channel, the measurements and the bench runner |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review, the design failures, the logic rules, the tables and the plots |
