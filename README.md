# hazel-pulse

hazel-pulse is an all-digital IR-UWB pulse generator, built as a hard macro for SKY130 with 1.8 V devices only, for a body-area sensor radio. Each rising edge of the pulse-repetition clock PRF runs down a 17-stage delay line (S0 to S16). The 16 tap edges T1 to T16 are combined on the pad itself: sixteen tap buffers carry one edge each to eight windows, each two NMOS in series on OUT, which pull the pad low against a ratioed PMOS pull-up. Window k conducts from T(2k+1) to T(2k+2), so OUT falls at every odd tap and rises at every even one, and carries 8 cycles at fc = 1/(2 Td) through 10 pF into 50 ohms. The tap buffers pass their taps only while EN is high, and EN is the ungated PRF receiver's copy ANDed with an arm latch, so only the rising PRF edge makes a pulse. There is no oscillator and no bias current. The 6-bit delay code is trimmed in production in ring mode, where the line and two more stages (S17 and S18, which drive the loop's return so that T16 is loaded like every other tap) close into a 19-stage ring near fc/19, and a search FSM in SystemVerilog counts its edges against the tester's reference.

```
PRF --[prf_in]--+--> S0 --T0--> S1 --T1--> ... S15 --T15--> S16 --T16--> S17 --> S18 --+
                |    ^  (PRF bank / loop bank)                                        |
                |    +------------------------------ RET, RING -----------------------+
                |         T1..T16 (T0: a dummy tap_buf)      RET --[ring_buf]--> RING_CLK
                |            |                                        |
                |    [combiner: 17 x tap_buf, gated by EN]     [trim_search.sv]
                |            |  B1..B16, one edge each           counter, SAR FSM
                +--[gate_and: arm latch, EN = PU and armed]
                             |
                    [pad_driver: 8 windows (B2k+1, B2k+2), ratioed PMOS] --> OUT --||10 pF-- 50 ohm
                             CODE[5:0] --> every stage's legs
```

## Results

Every figure comes from the transistors, with the delay line as the drawn row `dl_row` extracted by signoff from the GDS of `make layout` (capacitance only, "extracted row"), and code_drv, prf_in, gate_and, the tap buffers, the pad driver and ring_buf as schematics with junction areas and estimated wires. The Run column names `bash .ci/run` in a clean clone of commit a0bf6b4 on 2026-12-23 (CI). Every pulse is measured on a running edge, after a 9 ns PRF low phase, and its edges are counted at the load. The nominal codes are the ones that the trim search lands on at each corner (`benches/nominal_codes.tcl`): 19 and 25 at tt, 40 and 49 at ss_hot, 6 and 10 at ff_cold. Rows not met yet are in `signoff/pending`, which CI prints.

| Figure | tt | ss_hot | ff_cold | Limit | Met | Run |
|---|---|---|---|---|---|---|
| Edges at the load per rising PRF edge, channel 1 and 2 | 16, 16 | 16, 16 | 16, 16 | 16, none from the falling edge | yes | CI, pulse |
| Centre frequency at the nominal codes, channel 1 and 2 | -1.08%, -0.94% | +2.23%, +2.13% | +0.59%, +0.05% | within 4% (tt) | yes | CI, pulse |
| Centre frequency after trim, channel 1 and 2 | -1.08%, -0.94% (codes 19, 25) | +2.23%, +2.13% (40, 49) | +0.59%, +0.05% (6, 10) | within 4% | yes | CI, trim |
| 10 dB bandwidth after trim | 669 MHz | 679 MHz | 694 MHz | at least 500 MHz | yes | CI, trim |
| Smallest RF cycle at the load after trim | 611 mV | 485 mV | 747 mV | at least 400 mV at ss_hot | yes | CI, trim |
| Ring prediction error (k_ring 0.960) | +0.08% (codes 19, 25) | -0.93% (39, 48) | +0.57% (6, 10) | within 1.5% | yes | trim bench, single runs with `signoff sim` on the working tree of 2026-12-23 before the commit that brought it |
| Search beyond the nearest code's count | 0 | 0 | 0 | 0 counts | yes | CI, trim |
| Ring start-up, worst of PRF low and high | 6.69 ns | 7.25 ns | 6.37 ns | at most 10 ns | yes | CI, trim |
| Centre frequency at code 63 (stretch) | 7.09 GHz | 4.79 GHz | no main lobe above 2 GHz | at least 4.5 GHz | printed only | CI, trim |
| Supply energy per PRF period, channel 1 and 2 | 117.6, 109.6 pJ | 77.8, 72.9 pJ | 169.8, 159.2 pJ | at most 150 pJ at tt | yes | CI, pulse |
| EN ahead of T1's edge at its tap buffer's NAND, worst of the nominal codes and code 63 | 340 ps | 487 ps | 274 ps | at least 50 ps (own row) | yes | CI, pulse |
| First pulse 10 ns after standby, swing against a running pulse | 1.033 (code 19), 1.034 (code 32) | 1.012 | 1.043 | at least 0.9 | yes | CI, wake |
| First pulse 10 ns after standby, fc against a running pulse | -2.59% (code 19), -1.84% (code 32) | -1.58% (code 40) | -2.06% (code 6); the code-32 case has no main lobe above 2 GHz at ff_cold (about 6.7 GHz on the baseband lobe), so it gives no figure | within 0.7% for its 16 edges to count | no, pending | CI, wake |
| OUT away from VDD while waking and in mode changes | 21.2 mV | 18.0 mV | 25.0 mV | at most 100 mV | yes | CI, wake |
| Standby current at ff, 1.98 V, 80 C | | | 0.535 uA (line 0.400, prf_in and ring_buf 0.121, tap buffers and gate_and 0.010, driver 0.003) | at most 5 uA | yes | CI, standby |
| Largest code step (code 15 to 16) | 4.57% | 4.93% | 4.12% | at most 5% | yes | CI, step |
| Td(0), Td(32), Td(63), first edge after the operating point | 273.1, 109.9, 70.1 ps | 403.5, 162.3, 103.6 ps | 179.2, 74.4, 47.8 ps | | | CI, step |
| Tap interval mismatch, codes 20 and 26 | 1.40%, 1.53% | 1.05%, 1.31% | 1.71%, 1.38% | at most 5% | yes | CI, taps |
| Tap interval mismatch, 10 fixed-seed mismatch samples | 2.12% worst | | | at most 5% | yes | CI, taps |
| Taps at rest with PRF held | 0.00004% from a rail | | | at most 5% (own row) | yes | CI, rest |
| Search logic bench and reset test | 0 failures, 0 unknown outputs (RTL) | | | 0 | yes | CI, logic |
| DRC and LVS of the drawn row, tap matching on it | 0 errors, LVS match (607 devices), 1.71% worst | | | 0, match, at most 5% | yes | CI, `signoff/delay_line.toml` |

The pulse bench splits the supply energy by block group (`hazel_pulse_blocks` has one supply pin per group). At tt, in pJ per PRF period, against the budgets of the plan:

| Block | Channel 1 (code 19) | Channel 2 (code 25) | Budget |
|---|---|---|---|
| delay line with code_drv | 19.38 | 19.27 | 20 |
| tap buffers and gate_and | 26.93 | 26.93 | 35 |
| pad driver, windows against the pull-up | 69.16 | 61.32 | 60 |
| prf_in and ring_buf | 2.13 | 2.13 | 5 |
| total | 117.59 | 109.64 | 120 (150 the limit) |

The window runs from PRF's fall to the end of the burst after the next rise, so it holds both PRF edges of one period, EN's fall with the return of the odd B lines included. The pad driver is over its share on both channels, because the pull-up conducts through every window and a longer Td means a longer window. The total stays within the plan.

![Channel 2 at tt: pulse at the load and its spectrum](doc/pulse_ch2_tt.png)

The plot is channel 2 at tt with the extracted row, written by `make typ CH=2` on commit 76136c5 (code 25, 3.962 GHz, 16 edges, BW10 769 MHz, smallest cycle 611 mV). The burst rides on the baseband lobe of the AC-coupled unipolar pulse train, which the spectral measurement leaves out by taking the main lobe above 2 GHz.

The ring prediction once missed at ss_hot because k_ring fell with the code. A per-stage run found the cause in S0: in ring mode each enabled leg of its loop bank has a stack node that rises with T0, which cost S0 a fixed 64 ps that does not scale with the code. The loop bank's NMOS enables are now L = 0.15 rather than 0.4, and k_ring (now 0.960) falls 0.3% rather than 1.3% from code 19 to code 40 (design failures notes, "Loop bank's stack nodes in the ring"). The open wake row has another cause. A disabled leg's stack nodes float in the operating point and in standby, and the first edge after a rest has to charge them (finding D2 of the design review), so the first pulse after standby lands 1.6 to 2.6% below a running pulse, past the 0.7% that makes it a valid pulse. On the schematic row at tt, holders that keep each code leg's stack nodes at their rails brought the first edge within 0.014% of a running one at codes 0, 19, 32 and 63. Drawn and extracted, they gave 0.010% at every corner, but they are not in the landed row (design failures notes, "Ring prediction spread with the drawn holder stage").

The delay line's row is drawn by `make layout` (Magic in batch, `layout/delay_line.tcl`, with the kit's device generators). It holds S0 with its two banks, a dummy stage, S1 to S18 at a 25.27 um pitch and the code bus along the row. Every tap T0 to T16 leaves on metal3 at the stage pitch with the same 14.91 um wire, and S18 returns the loop to S0 over 482 um of metal4. The row (`dl_row`, 527.1 by 57.1 um) extracts to 1,148 transistors, one a finger (607 devices after LVS merges parallel fingers). `signoff/delay_line.toml` judges it on its own (DRC, LVS against `spice/dl_row.spice`, and tap matching on the extracted row with the tap buffers as its load), with a leg drawn a finger short planted as a layout fault. The tap buffers, gate_and and the pad driver are not drawn yet. The plot below is written by `make layout-png`.

![The drawn delay line row](doc/layout_dl_row.png)

## Use

The project needs the machine's EDA tools (xschem, ngspice, Icarus Verilog, Magic, tclsh) with the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list. gnuplot is needed for the plots of `make typ`; CI installs it with apt where it is missing.

One pulse at typical, with its figures and a PNG of the pulse and its spectrum in `build/typ/ch2/`:

    make typ CH=2

The tests (the measurement's own tests, the search-logic bench, the layout, and `signoff run` on `signoff/hazel_pulse.toml` and `signoff/delay_line.toml`):

    make test

Other targets: `make corners` (the pulse bench at every corner), `make trim CORNER=tt|ss_hot|ff_cold`, `make netlists`, `make layout`, `make signoff`. `make model` and `make datasheet` are not built yet and say so.

## CI and run times

`bash .ci/run` in a clean clone of commit a0bf6b4 with an empty HOME, on 8 cores, ended SIGNOFF OPEN for `signoff/hazel_pulse.toml` and SIGNOFF PASS for `signoff/delay_line.toml` in 2021 s of wall time (33.7 min) and 11814 s of CPU time (196.9 CPU-minutes), both printed by `.ci/run`. `signoff/hazel_pulse.toml` took 1742 s for its rows and 103 s for the pad-driver fault, which main_typ caught. The CPU figure leaves little margin under the 200 CPU-minutes allowed, and a 2-core machine has not been tried.

CPU seconds of each command bench's ngspice runs in that CI run, from the bench's own account:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim | 787 | 794 | 1001 |
| wake | 848 | 727 | 1024 |
| step | 869 | 837 | 1710 |
| pulse | 172 | 168 | 232 |

The deck benches do not report their CPU time. Their runs took 131 to 201 s of wall time each for the 13 taps runs, 94 s for standby and 49 s for rest, and the 2645 CPU-seconds left after the command benches cover them with the tests, the layout, `signoff/delay_line.toml` and the fault. The step sweep at ff_cold is the longest item: every code's operating point there goes through gmin stepping (about 4400 iterations), because the disabled legs' stack nodes float. Source stepping was faster but left those nodes elsewhere and moved the code step at ss_hot to 5.9% (design failures notes, "Source stepping moved the code step"), so only the ring decks use it.

Every deck of the macro runs KLU, whose operating point converges in about 50 iterations at tt where Sparse took about 1500. The pulse and wake decks set the line-clean and arm latches to the running state with a nodeset where they can hold either. The ring decks leave them as the operating point finds them, because RING clears them as the ring starts. Each bench's solver and step were checked against a 1 ps run at tt (design review, P5). Each ngspice run of the macro with the extracted row holds about 1.2 GB, so a command bench runs at most two at a time and `make test` runs signoff with at most six benches at once.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells; `cells.tcl` writes `tap_buf.sch`, `pad_driver.sch`, `ring_buf.sch` and `gate_and.sch` |
| `spice/` | the combiner (17 tap buffers), the drawn row's schematic `dl_row`, and the levels above the leaf cells in `hazel_pulse.spice` (delay_line, the macro's body `hazel_pulse_blocks` with one supply pin per block group, and `hazel_pulse`) |
| `rtl/`, `tb/` | `trim_search.sv` and its Icarus benches |
| `benches/` | ngspice decks, the command benches (`pulse.tcl`, `wake.tcl`, `trim.tcl`) with their shared run and figure code, and the nominal code table |
| `meas/` | the spectral and pulse measurement, with `tests/meas` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `layout/` | the Magic script of the delay line's row and its plot script |
| `doc/` | design review table, design failures and the runs at the crossings of the supply and temperature ranges |
