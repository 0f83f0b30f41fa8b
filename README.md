# hazel-pulse

hazel-pulse is an all-digital IR-UWB pulse generator, built as a hard macro for SKY130 with 1.8 V devices only, for a body-area sensor radio. Each rising edge of the pulse-repetition clock PRF runs down a 17-stage delay line (S0 to S16), and an XOR of each tap pair followed by a NAND-NOR tree turns 16 tap edges into a burst of 8 cycles at fc = 1/(2 Td). A self-referencing AND gate passes the burst of the rising edge only, and a push-pull pad driver sends it through 10 pF into 50 ohms. There is no oscillator and no bias current. The 6-bit delay code is trimmed in production in ring mode, where the line and two more stages (S17 and S18, which drive the loop's return so that T16 is loaded like every other tap) close into a 19-stage ring whose frequency is near fc/19, and a search FSM in SystemVerilog counts its edges against the tester's reference.

```
PRF --[prf_in]--+--> S0 --T0--> S1 --T1--> ... S15 --T15--> S16 --T16--> S17 --> S18 --+
                |    ^  (PRF bank / loop bank)                                        |
                |    +------------------------------ RET, RING -----------------------+
                |         T0..T15                      RET --[ring_buf]--> RING_CLK
                |            |                                  |
                |    [combiner: 8 xor2, NAND-NOR tree]    [trim_search.sv]
                |            |                           counter, SAR FSM
                +--[gate_and: arm latch, AND]--[pad_driver]--> OUT --||10 pF-- 50 ohm
                         STBY, RING            CODE[5:0] --> every stage's legs
```

## Results

All figures are from the schematic (transistors with junction areas and estimated wire loads; nothing is drawn yet), from single-bench runs of 2026-12-22 on this commit: `signoff sim signoff/hazel_pulse.toml BENCH --corner CORNER`. The nominal codes are the ones the trim search lands on at tt, 18 for channel 1 and 24 for channel 2. Rows not met yet are in `signoff/pending`, which CI prints.

| Figure | Value | Corner | Bench | Limit | Met |
|---|---|---|---|---|---|
| Centre frequency, channel 1 (code 18) | 3.484 GHz (-0.46%) | tt | pulse | within 4% | yes |
| Centre frequency, channel 2 (code 24) | 4.007 GHz (+0.17%) | tt | pulse | within 4% | yes |
| Edges per rising PRF edge, channel 1 and 2 | 16 and 16 | tt | pulse | 16 | yes |
| Edges from the falling PRF edge | 0 | tt | pulse | 0 | yes |
| 10 dB bandwidth, channel 1 and 2 | 671 and 812 MHz | tt | pulse | at least 500 MHz | yes |
| Swing at the load, channel 1 and 2 | 870 and 796 mV peak to peak | tt | pulse | at least 400 mV at ss_hot | tt only |
| Supply energy per PRF period, channel 1 and 2 | 65.0 and 56.8 pJ | tt | pulse | at most 150 pJ | yes |
| Trimmed fc, channel 1 and 2 | code 18 at -0.46%, code 24 at +0.17% | tt | trim | within 4% | tt only |
| Ring prediction error (k_ring 0.976) | 0.38% | tt | trim | within 1.5% | tt only |
| Search lands on the nearest count | 0 extra counts | tt | trim | 0 | tt only |
| Ring start-up | 8.37 ns | tt | trim | at most 10 ns | tt only |
| First pulse after standby against a settled one (channel 1) | fc shift 0.054%, 16 edges, swing ratio 1.0 | tt | wake | 16 edges, ratio at least 0.9 | tt and ff_cold |
| OUT away from VDD in standby and at wake, every case | 5.1 mV (43.6 mV at ss_hot, in CI) | all | wake | at most 100 mV | yes |
| Td(0), Td(63) | 263.5, 65.8 ps | tt | step | | |
| Largest code step | 4.36% (4.74% at ss_hot, 4.03% at ff_cold, in CI) | all | step | at most 5% | yes |
| Tap interval mismatch | 2.96% (3.29% at ss_hot in CI, 2.60% at ff_cold) | all | taps | at most 5% | yes |
| Tap interval mismatch, 10 mismatch samples | 3.49% (CI) | tt | taps | at most 5% | yes |
| Standby current | 3.29 uA (combiner and gate 2.81, delay line 0.35, prf_in and ring_buf 0.12, driver 0.002) | ff_cold at 80 C | standby | at most 5 uA | yes |
| Taps at rest with PRF held (own row) | 0.00005% from a rail | tt | rest | at most 5% | yes |
| Search logic bench and reset test | 0 failures, 0 unknown outputs | RTL | logic | 0 | yes |
| Devices | 1,056 transistors (delay line 706, combiner 282, others 68) | | netlists | | |

The step, taps and rest figures come from runs of the same benches on the delay line of this commit before the combiner's and gate's PMOS became high-threshold, which does not touch the line or the combiner's inputs.

The pulse bench prints the supply energy of each block group, from one supply source per group on the macro's body (`hazel_pulse_blocks`, which `hazel_pulse` ties to one VDD). At tt with the extracted row, in pJ per PRF period (CI run of commit 6afff3e):

| Block | Channel 1 (code 20) | Channel 2 (code 26) | Plan |
|---|---|---|---|
| delay line with code_drv | 19.29 | 19.18 | 50 |
| combiner and gate_and | 6.63 | 6.16 | 15 |
| pad driver | 39.95 | 26.49 | 45 |
| prf_in and ring_buf | 1.50 | 1.50 | 5 |
| total | 67.38 | 53.33 | 115 |

![Channel 2 at tt: pulse at the load and its spectrum](doc/pulse_ch2_tt.png)

The plot above is channel 2 at tt with the extracted row, written by `make typ CH=2` (benches/typ.tcl, which runs the pulse bench with the kit's typical corner) on 2026-12-23 on commit 6afff3e, in 632 s while other simulations ran: 3.974 GHz (-0.64%), 16 edges, BW10 810 MHz. The first cycle at the load is the smallest of the eight.

The delay line's row is drawn by `make layout` (Magic in batch, `layout/delay_line.tcl`, with the kit's device generators). It holds S0 with its two banks, a dummy stage, S1 to S18 at a 25.27 um pitch and the code bus along the row. Every tap T0 to T16 leaves on metal3 at the stage pitch with the same 14.91 um wire, and S18 returns the loop to S0 over 482 um of metal4. code_drv stays schematic and is not part of the drawn cell. The row (`dl_row`, 527.1 by 57.1 um, 30,096 um2) extracts to 1,148 transistors, one a finger (607 devices after LVS merges parallel fingers), against the plan's 800 for the line. Its extracted wiring is 39.6 fF on each of T1 to T16, 91.9 fF on T0 (S0's output strap, which the wider PRF bank covers) and 101.4 fF on the return, which hangs on S18 and only sets the ring's period.

The row is judged twice in CI. `signoff/delay_line.toml`, of kind analog, requires zero DRC errors, an LVS match against `spice/dl_row.spice` and its one row, tap matching on the extracted row (`benches/taps_row.cir`, with code_drv and the combiner as schematic); a leg drawn with a finger too few is planted as a fault there and LVS refuses it. `signoff/hazel_pulse.toml` gives `dl_row` its layout, so every macro bench simulates the extracted row. The plot below is written by `make layout-png` (`layout/png.py`).

![The drawn delay line row](doc/layout_dl_row.png)

The open problem of this cut is the speed of the combiner, gate and driver. At ss_hot the burst is lost before the pad at the trimmed codes, so every trim and wake row that needs a pulse there is pending (four attempts are recorded in `doc/failures.md`). At ff_cold the nominal codes run above 5 GHz, where the burst breaks up. The runs at the crossings of the supply and temperature ranges (`doc/crossings.md`) were made on the schematic line and have not been repeated on the extracted row.

## Use

The project needs the machine's EDA tools (xschem, ngspice, Icarus Verilog, Magic, tclsh) with the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list. gnuplot is needed for the plots of `make typ`; CI installs it with apt where it is missing.

One pulse at typical, with its figures and a PNG of the pulse and its spectrum in `build/typ/ch2/`:

    make typ CH=2

The tests (the measurement's own tests, the search-logic bench, the layout, and `signoff run` on `signoff/hazel_pulse.toml` and `signoff/delay_line.toml`):

    make test

On this machine (8 cores) the whole of CI took 1532 s in a clean clone on 2026-12-22 (commit 88ef140), almost all of it in `signoff run`: 931 s for the rows and 300 s for the planted fault of `signoff/hazel_pulse.toml`, then about 290 s for `signoff/delay_line.toml` (DRC, LVS, extraction, the taps bench on the extracted row and the layout fault). Both ended SIGNOFF OPEN. The wall times of the benches at tt in the run before it (commit 25071d1), eight at a time, were: pulse 314 s, wake 463 s, step 453 s, taps 175 s plus 92 to 136 s for each of the ten mismatch samples, rest 67 s, trim 823 s (two ngspice processes), standby 48 s (ff_cold at 80 C) and logic 22 s. `make layout` (Magic, the whole row with its DRC) takes about 8 s.

Other targets: `make corners` (the pulse bench at every corner), `make trim CORNER=tt|ss_hot|ff_cold`, `make netlists`, `make signoff`. `make model` and `make datasheet` are not built yet and say so.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells; `cells.tcl` writes `xor2.sch`, `nand2.sch`, `nor2.sch` and `ring_buf.sch` |
| `spice/` | the combiner, the drawn row's schematic `dl_row`, and the levels above the leaf cells in `hazel_pulse.spice` (delay_line, the macro's body `hazel_pulse_blocks` with one supply pin per block group, and `hazel_pulse`) |
| `rtl/`, `tb/` | `trim_search.sv` and its Icarus benches |
| `benches/` | ngspice decks and their post-processing |
| `meas/` | the spectral and pulse measurement, with `tests/meas` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `layout/` | the Magic script of the delay line's row and its plot script |
| `doc/` | design review table, design failures and the runs at the crossings of the supply and temperature ranges |
