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

Every figure below comes from the CI run of commit 6afff3e on 2026-12-23 (`bash .ci/run` in a clean clone, `signoff run` on both configurations, all benches with the KLU solver, which a pulse run at tt put within 0.01% of Sparse 1.3; the run was stopped before its end, see Use), except where the Run column names a single-bench run (`signoff sim signoff/hazel_pulse.toml BENCH --corner CORNER`) on the same design. In the Source column, "extracted row" means that the delay line is the drawn row `dl_row`, extracted by signoff from the GDS of `make layout` (capacitance only), while code_drv, prf_in, the combiner, gate_and, pad_driver and ring_buf are schematics with junction areas and estimated wires between the blocks. "Schematic" means schematics only, and "RTL" the search logic in Icarus. The nominal codes are the ones the trim search lands on at tt, 20 for channel 1 and 26 for channel 2. Rows not met yet are in `signoff/pending`, which CI prints.

| Figure | Value | Corner | Limit | Met | Source | Run |
|---|---|---|---|---|---|---|
| Centre frequency, channel 1 (code 20) | 3.496 GHz (-0.12%) | tt | within 4% | yes | extracted row | CI, pulse |
| Centre frequency, channel 2 (code 26) | 3.975 GHz (-0.64%) | tt | within 4% | yes | extracted row | CI, pulse |
| Edges per rising PRF edge, channel 1 and 2 | 16 and 16, none from the falling edge | tt | 16 | yes | extracted row | CI, pulse |
| 10 dB bandwidth, channel 1 and 2 | 670 and 810 MHz | tt | at least 500 MHz | yes | extracted row | CI, pulse |
| Swing at the load, channel 1 and 2 | 860 and 522 mV peak to peak | tt | at least 400 mV at ss_hot | pending at ss_hot | extracted row | CI, pulse |
| Supply energy per PRF period, channel 1 and 2 | 67.4 and 53.3 pJ | tt | at most 150 pJ | yes | extracted row | CI, pulse |
| Trimmed fc, channel 1 and 2 | tt: code 20 at -0.12%, code 26 at -0.64%; ff_cold: not finished in that run | tt, ff_cold | within 4% | pending at ss_hot | extracted row | CI, trim |
| Ring prediction error (k_ring 0.957) | 0.26% at tt; ff_cold not finished in that run | tt, ff_cold | within 1.5% | pending at ss_hot | extracted row | CI, trim |
| Ring start-up | 9.61 ns at tt; ff_cold not finished in that run | tt, ff_cold | at most 10 ns | pending at ss_hot | extracted row | CI, trim |
| First pulse after standby (channel 1) | tt: fc shift 0.46%, 16 edges, swing ratio 0.996; ff_cold: 12 edges, ratio 0.43 (single run on 2075bda) | tt, ff_cold | 16 edges, ratio at least 0.9 | tt only | extracted row | CI, wake |
| OUT away from VDD in standby and at wake | 4.45 mV at tt, 39.5 mV at ss_hot; 0.04 mV at ff_cold (single run on 2075bda) | all | at most 100 mV | yes | extracted row | CI, wake |
| Largest code step | 4.57% tt, 4.92% ss_hot, 4.11% ff_cold (code 15 to 16) | all | at most 5% | yes | extracted row | CI, step |
| Tap interval mismatch, macro | 2.49% tt, 2.33% ss_hot, 2.69% ff_cold | all | at most 5% | yes | extracted row | CI, taps |
| Tap interval mismatch, 10 mismatch samples | 2.81% worst of the 10 samples | tt | at most 5% | yes | extracted row | CI, taps |
| Tap interval mismatch, row alone | 2.49% tt, 2.33% ss_hot, 2.69% ff_cold | all | at most 5% | yes | extracted row | `signoff run signoff/delay_line.toml` on 943dad5 (SIGNOFF PASS, 458 s), outside CI |
| Standby current | 3.33 uA (combiner and gate 2.81, delay line 0.40, prf_in and ring_buf 0.12, driver 0.002) | ff_cold at 80 C | at most 5 uA | yes | extracted row | CI, standby |
| Taps at rest with PRF held (own row) | 0.00004% from a rail | tt | at most 5% | yes | extracted row | CI, rest |
| Search logic bench and reset test | 0 failures, 0 unknown outputs | RTL | 0 | yes | RTL | CI, logic |
| DRC, LVS of the row | 0 errors, match (607 devices) | | 0 | yes | layout | CI |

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

CI does not pass on this landing. The last CI run (commit 6afff3e, with the KLU solver in every bench) stopped after 40 minutes with SIGNOFF still running: wake_hold at ff_cold had not finished within the wake bench's 20 minutes, and the trim bench at ff_cold was still in its pulse run. The run before it (commit 0b5a460, Sparse 1.3 throughout) reached 44 minutes in the rows of `signoff/hazel_pulse.toml` alone, with the step bench at ss_hot past its 30 minutes. On the extracted row every ngspice process spends about 30 s parsing the netlist and every code change about 20 s if it goes through alterparam and reset, so the benches now alter the code sources in place, the step bench uses KLU and may take 45 minutes, and the trim averages two ring periods. `make layout` (Magic, the whole row with its DRC) takes about 8 s.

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
