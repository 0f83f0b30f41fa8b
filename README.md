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

Every figure comes from the transistors, with the delay line as the drawn row `dl_row` extracted by signoff from the GDS of `make layout` (capacitance only, "extracted row"), and code_drv, prf_in, gate_and, the tap buffers, the pad driver and ring_buf as schematics with junction areas and estimated wires. The Run column names `bash .ci/run` in a clean clone of commit 2c2b84a on 2026-12-24 (CI). Every pulse is measured on a running edge, after a 9 ns PRF low phase, and its edges are counted at the load. The nominal codes are the ones that the trim search lands on at each corner (`benches/nominal_codes.tcl`): 23 and 29 at tt, 45 and 55 at ss_hot, 7 and 12 at ff_cold. Rows not met yet are in `signoff/pending`, which CI prints.

| Figure | tt | ss_hot | ff_cold | Limit | Met | Run |
|---|---|---|---|---|---|---|
| Edges at the load per rising PRF edge, channel 1 and 2 | 16, 16 | 16, 16 | 16, 16 | 16, none from the falling edge | yes | CI, pulse |
| Centre frequency after trim, channel 1 and 2 | +0.45%, -0.65% (codes 23, 29) | +1.06%, +0.97% (45, 55) | -1.57%, -0.25% (7, 12) | within 4% | yes | CI, trim |
| 10 dB bandwidth after trim | 679 MHz | 671 MHz | 678 MHz | at least 500 MHz | yes | CI, trim |
| Smallest RF cycle at the load after trim | 615 mV | 487 mV | 749 mV | at least 400 mV at ss_hot | yes | CI, trim |
| Ring prediction error (k_ring 0.972) | +0.05% | -0.92% | +0.42% | within 1.5% | yes | CI, trim |
| Search beyond the nearest code's count | 0 | 0 | 0 | 0 counts | yes | CI, trim |
| Ring start-up, worst of PRF low and high | 6.25 ns | 6.66 ns | 6.18 ns | at most 10 ns | yes | CI, trim |
| Centre frequency at code 63 (stretch) | 6.55 GHz | 4.44 GHz | no main lobe above 2 GHz | at least 4.5 GHz | no, printed only | CI, trim |
| Supply energy per PRF period, channel 1 and 2 | 113.0, 105.8 pJ | 75.3, 70.5 pJ | 173.4, 161.0 pJ | at most 150 pJ at tt | yes | CI, pulse |
| EN ahead of T1's edge at its tap buffer's NAND, worst of the nominal codes and code 63 | 349 ps | 500 ps | 281 ps | at least 50 ps (own row) | yes | CI, pulse |
| First pulse 10 ns after standby, swing against a running pulse | 0.999 (code 23), 0.998 (code 32) | 1.001 (code 45) | 1.003 (code 7) | at least 0.9 | yes | CI, wake |
| First pulse 10 ns after standby, fc against a running pulse | -0.001% (code 23 and code 32) | -0.001% | -0.001% (code 7); the code-32 case has no main lobe above 2 GHz at ff_cold, so it gives no fc figure | within 0.7% for its 16 edges to count | yes | CI, wake |
| OUT away from VDD while waking and in mode changes | 21.1 mV | 18.0 mV | 24.8 mV | at most 100 mV | yes | CI, wake |
| Standby current at ff, 1.98 V, 80 C | | | 0.633 uA (line 0.499, prf_in and ring_buf 0.122, tap buffers and gate_and 0.010, driver 0.003) | at most 5 uA | yes | CI, standby |
| Largest code step (code 0 to 1 at every corner) | 4.69% | 4.53% | 4.59% | at most 5% | yes | CI, step |
| Td(0), Td(32), Td(63), first edge after the operating point | 286.5, 117.6, 75.8 ps | 421.7, 173.3, 111.9 ps | 189.1, 79.8, 51.7 ps | | | CI, step |
| Td of the first edge against a running edge, worst of codes 0, 32 and 63 | 0.011% | 0.021% | 0.016% | at most 0.5% (own row line_history) | yes | CI, history |
| Tap interval mismatch, codes 20 and 26 | 1.72%, 2.02% | 1.88%, 2.22% | 2.01%, 1.34% | at most 5% | yes | CI, taps |
| Tap interval mismatch, 10 fixed-seed mismatch samples | 2.35% worst | | | at most 5% | yes | CI, taps |
| Taps at rest with PRF held | 0.00014% from a rail | | | at most 5% (own row) | yes | CI, rest |
| Search logic bench and reset test | 0 failures, 0 unknown outputs (RTL) | | | 0 | yes | CI, logic |
| DRC and LVS of the drawn row, tap matching on it | 0 errors, LVS match (911 devices), 2.23% worst | | | 0, match, at most 5% | yes | CI, `signoff/delay_line.toml` |

The pulse bench splits the supply energy by block group (`hazel_pulse_blocks` has one supply pin per group). At tt, in pJ per PRF period, against the budgets of the plan:

| Block | Channel 1 (code 23) | Channel 2 (code 29) | Budget |
|---|---|---|---|
| delay line with code_drv | 20.70 | 20.60 | 20 |
| tap buffers and gate_and | 23.04 | 23.02 | 35 |
| pad driver, windows against the pull-up | 67.10 | 60.03 | 60 |
| prf_in and ring_buf | 2.12 | 2.12 | 5 |
| total | 112.96 | 105.78 | 120 (150 the limit) |

The window runs from PRF's fall to the end of the burst after the next rise, so it holds both PRF edges of one period, EN's fall with the return of the odd B lines included. The pad driver is over its share on both channels, because the pull-up conducts through every window and a longer Td means a longer window, and the delay line is 0.7 pJ over its share with the holders' gates on every tap. The total stays within the plan.

![Channel 2 at tt: pulse at the load and its spectrum](doc/pulse_ch2_tt.png)

The plot is channel 2 at tt with the extracted row, written by `make typ CH=2` on commit 76136c5 (code 25, 3.962 GHz, 16 edges, BW10 769 MHz, smallest cycle 611 mV). The burst rides on the baseband lobe of the AC-coupled unipolar pulse train, which the spectral measurement leaves out by taking the main lobe above 2 GHz.

The ring prediction once missed at ss_hot because k_ring fell with the code. A per-stage run found the cause in S0: in ring mode each enabled leg of its loop bank has a stack node that rises with T0, which cost S0 a fixed 64 ps that does not scale with the code. The loop bank's NMOS enables are now L = 0.15 rather than 0.4 (design failures notes, "Loop bank's stack nodes in the ring").

The delay stage is history-free. A disabled leg's stack nodes once floated in the operating point and in standby, and the first edge after a rest had to charge them (finding D2 of the design review), so the first pulse after standby landed about 2% below a running pulse. Each code leg now has a minimum NMOS and PMOS holder on its stack nodes, gated by the tap two stages back, which changes one stage delay before the leg's input. A holder is therefore on only while its leg's input device is off and never joins a rail to OUT. ACT and ACTB from code_drv cut the holders off in standby, where a held node would leak through the off input device. Legs 0 to 3 are drawn wider than binary, because the holders made the narrow legs weaker per unit and the step from code 15 to 16 had reached 5.6% at ss_hot (design failures notes, "Always-on holders broke the code step", "Holders held in standby leaked" and "Code step with the holders"). S1's holders take P, the input of S0 in pulse mode, since there is no tap two stages before it, and S0's base PMOS is 2.5 times a stage's rather than twice, so that T0 rises like a tap at code 7, where S0's idle drains outweigh its enabled legs (design failures notes, "Tap matching at the trimmed codes"). k_ring is 0.970, taken at tt at channel 2's nominal code 29 on that row.

The delay line's row is drawn by `make layout` (Magic in batch, `layout/delay_line.tcl`, with the kit's device generators). It holds S0 with its two banks, a dummy stage, S1 to S18 at a 25.27 um pitch, the code bus and ACT and ACTB along the row. Every tap T0 to T16 leaves on metal3 at the stage pitch with the same 14.91 um wire and runs on metal4 to the holders of the stage two to the right, P runs on metal4 from S0's input to S1's holders, and S18 returns the loop to S0 over 482 um of metal4. The row (`dl_row`, 527.8 by 57.1 um) extracts to 1,454 transistors, one a finger (911 devices after LVS merges parallel fingers). `signoff/delay_line.toml` judges it on its own (DRC, LVS against `spice/dl_row.spice`, and tap matching on the extracted row with the tap buffers as its load), with a leg drawn a finger short planted as a layout fault. The tap buffers, gate_and and the pad driver are not drawn yet. The plot below is written by `make layout-png`.

![The drawn delay line row](doc/layout_dl_row.png)

## Use

The project needs the machine's EDA tools (xschem, ngspice, Icarus Verilog, Magic, tclsh) with the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list. gnuplot is needed for the plots of `make typ`; CI installs it with apt where it is missing.

One pulse at typical, with its figures and a PNG of the pulse and its spectrum in `build/typ/ch2/`:

    make typ CH=2

The tests (the measurement's own tests, the search-logic bench, the layout, and `signoff run` on `signoff/hazel_pulse.toml` and `signoff/delay_line.toml`):

    make test

Other targets: `make corners` (the pulse bench at every corner), `make trim CORNER=tt|ss_hot|ff_cold`, `make netlists`, `make layout`, `make signoff`. `make model` and `make datasheet` are not built yet and say so.

## CI and run times

`bash .ci/run` in a clean clone of commit 2c2b84a with an empty HOME, on 8 cores, ended SIGNOFF OPEN for `signoff/hazel_pulse.toml` and SIGNOFF PASS for `signoff/delay_line.toml`, in 2785 s of wall time (46 min) and 17909 s of CPU time (298 CPU-minutes), both printed by `.ci/run`. That is over the budget of 45 minutes and 200 CPU-minutes, and the row `ci_budget` in `signoff/pending` says so. `signoff/hazel_pulse.toml` took 2414 s for its rows and 126 s for the pad-driver fault, which main_typ caught. The CI run of a0bf6b4, before the history-free stage, took 2021 s and 11814 s.

CPU seconds of each command bench's ngspice runs in that CI run, from the bench's own account:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim | 2314 | 1593 | 1306 |
| wake | 1146 | 976 | 1340 |
| step | 1145 | 1098 | 2208 |
| pulse | 222 | 209 | 315 |

The row holds 26% more transistors with the holders, which slows every run. The trim bench at tt took 1596 s of wall time against its 35 minutes, because with PRF held high the ring deck's operating point at tt went to source stepping, which failed, and a transient operating point then took about 655 s on each channel. `benches/trim_ring.cir` now uses gmin stepping, which took 63 s for the same run with the same waveform. That change came after the CI run and is checked only by single trim runs on the working tree before its commit: every trim figure at every corner read as in CI to within 0.003 ns and 0.001%, and the trim bench's CPU went to 1020, 1008 and 1518 s (tt, ss_hot, ff_cold), 1667 s less in all, which still leaves CI near 270 CPU-minutes (design failures notes, "CI over its budget with the history-free row"). The step sweep at ff_cold is the other long item: every code's operating point there goes through gmin stepping. Source stepping once moved the code step at ss_hot to 5.9% while the stack nodes floated (design failures notes, "Source stepping moved the code step"), and on the history-free row it was slower than gmin stepping in single step runs, so the step deck keeps gmin stepping.

Every deck of the macro runs KLU, whose operating point converges in about 50 iterations at tt where Sparse took about 1500. The pulse and wake decks set the line-clean and arm latches to the running state with a nodeset where they can hold either. The ring decks leave them as the operating point finds them, because RING clears them as the ring starts. Each bench's solver and step were checked against a 1 ps run at tt (design review, P5). Each ngspice run of the macro with the extracted row holds about 1.2 GB, so a command bench runs at most two at a time and `make test` runs signoff with at most six benches at once.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, each an xschem schematic drawn with wires and edited directly, with the reasons for its sizes beside its devices; `make netlists` writes them to `build/netlists/` |
| `spice/` | the combiner (17 tap buffers), the drawn row's schematic `dl_row`, and the levels above the leaf cells in `hazel_pulse.spice` (delay_line, the macro's body `hazel_pulse_blocks` with one supply pin per block group, and `hazel_pulse`) |
| `rtl/`, `tb/` | `trim_search.sv` and its Icarus benches |
| `benches/` | ngspice decks, the command benches (`pulse.tcl`, `wake.tcl`, `trim.tcl`, `step.tcl`) with their shared run and figure code, the ngspice servers of the trim bench (`server.tcl`), and the nominal code table |
| `meas/` | the spectral and pulse measurement, with `tests/meas` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `layout/` | the Magic script of the delay line's row and its plot script |
| `doc/` | design review table, design failures and the runs at the crossings of the supply and temperature ranges |
