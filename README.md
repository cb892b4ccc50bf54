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

RESULTS_TABLE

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
`make check` with an empty HOME. CI_TIME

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
