# hazel-pulse

hazel-pulse is an all-digital IR-UWB pulse generator, built as a hard macro for SKY130 with 1.8 V devices only, for a body-area sensor radio. Each rising edge of the pulse-repetition clock PRF runs down a 17-stage delay line (S0 to S16). The 16 tap edges T1 to T16 are combined on the pad itself: sixteen tap buffers carry one edge each to eight windows, each two NMOS in series on OUT, which pull the pad low against a ratioed PMOS pull-up. Window k conducts from T(2k+1) to T(2k+2), so OUT falls at every odd tap and rises at every even one, and carries 8 cycles at fc = 1/(2 Td) through 10 pF into 50 ohms. The tap buffers pass their taps only while EN is high, and EN is the ungated PRF receiver's copy ANDed with an arm latch, so only the rising PRF edge makes a pulse. There is no oscillator and no bias current. The 6-bit delay code is trimmed in production in ring mode, where the line and two more stages (S17 and S18, which drive the loop's return so that T16 is loaded like every other tap) close into a 19-stage ring near fc/19, and a search FSM in SystemVerilog counts its edges against the tester's reference. The trimmed code holds fc within the specification's 4% only at the supply and temperature of its trim, because the line is unregulated static CMOS and its Td follows both. A part must therefore be trimmed at the supply and temperature that it runs at, and a code held while either moves across its range misses 4%.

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

Every figure comes from the transistors, with the delay line as the drawn row `dl_row` extracted by signoff from the GDS of `make layout` (capacitance only, "extracted row"), and code_drv, prf_in, gate_and, the tap buffers, the pad driver and ring_buf as schematics with junction areas and estimated wires. OUT carries 0.5 pF of pad estimate beside the 10 pF into 50 ohms. The Run column names `bash .ci/run` in a clean clone of commit 1723b99 on 2026-12-24 (CI). Every pulse is measured on a running edge, after a 9 ns PRF low phase, and its edges are counted at the load. The nominal codes are the ones that the trim search lands on at each corner (`benches/nominal_codes.tcl`): 23 and 29 at tt, 45 and 55 at ss_hot, 7 and 12 at ff_cold. Rows not met yet are in `signoff/pending`, which CI prints.

| Figure | tt | ss_hot | ff_cold | Limit | Met | Run |
|---|---|---|---|---|---|---|
| Edges at the load per rising PRF edge, channel 1 and 2 | 16, 16 | 16, 16 | 16, 16 | 16, none from the falling edge | yes | CI, pulse |
| Centre frequency after trim, channel 1 and 2, each corner's codes trimmed at that corner | +0.45%, -0.65% (codes 23, 29) | +1.06%, +0.97% (45, 55) | -1.57%, -0.24% (7, 12) | within 4% | yes | CI, trim |
| 10 dB bandwidth after trim | 679 MHz | 671 MHz | 678 MHz | at least 500 MHz | yes | CI, trim |
| Smallest RF cycle at the load after trim | 614 mV | 488 mV | 748 mV | at least 400 mV at ss_hot | yes | CI, trim |
| Ring prediction error (k_ring 0.970) | +0.15% | -0.90% | +0.61% | within 1.5% | yes | CI, trim |
| Search beyond the nearest code's count | 0 | 0 | 0 | 0 counts | yes | CI, trim |
| Ring start-up, worst of PRF low and high | 6.29 ns | 6.70 ns | 6.20 ns | at most 10 ns | yes | CI, trim |
| Highest code with a valid 16-edge pulse (stretch), and its fc | 63, 6.55 GHz | 63, 4.44 GHz | 22, 5.08 GHz; codes 23 to 63 give no main lobe above 2 GHz | at least 4.5 GHz | no at ss_hot, printed only | CI, trim |
| Supply energy per PRF period, channel 1 and 2 | 113.3, 106.1 pJ | 75.6, 70.8 pJ | 173.7, 161.4 pJ | at most 150 pJ at tt | yes | CI, pulse |
| EN ahead of T1's edge at its tap buffer's NAND, worst of the nominal codes and code 63 | 361 ps | 522 ps | 293 ps | at least 50 ps (own row) | yes | CI, pulse |
| Envelope at the load, channel 1: deepest and shallowest trough, largest and smallest peak | -724, -322, +394, +107 mV | -500, -267, +252, +58 mV | -1045, -299, +594, +183 mV | | printed only | CI, pulse |
| Baseband lobe (from 0.4 GHz) and largest sidelobe within 1 GHz of fc, channel 1 / channel 2, against the main lobe | -4.6 / -4.2 dB at 0.63 / 0.71 GHz; -10.4 / -10.3 dB | -5.9 / -5.6 dB; -10.8 / -10.7 dB | -2.1 / -1.2 dB; -8.9 / -8.7 dB | | printed only | CI, pulse |
| First pulse 10 ns after standby, swing against a running pulse | 0.999 (code 23), 0.998 (code 32) | 1.000 (code 45) | 1.001 (code 7) | at least 0.9 | yes | CI, wake |
| First pulse 10 ns after standby, fc against a running pulse | -0.000% (code 23), -0.001% (code 32) | 0.000% | -0.000% (code 7); the code-32 case has no main lobe above 2 GHz at ff_cold, so it gives no fc figure | within 0.7% for its 16 edges to count | yes | CI, wake |
| OUT away from VDD while waking and in mode changes | 19.8 mV | 16.8 mV | 24.2 mV | at most 100 mV | yes | CI, wake |
| Standby current at ff, 1.98 V, 80 C | | | 0.634 uA | at most 5 uA | yes | CI, standby |
| Largest code step (code 0 to 1 at every corner) | 4.65% | 4.48% | 4.59% | at most 5% | yes | CI, step |
| Td(0), Td(32), Td(63) on running edges | 286.4, 117.5, 75.8 ps | 421.6, 173.2, 112.0 ps | 189.1, 79.8, 51.7 ps | | | CI, step |
| Td of the first edge against a running edge, worst of codes 0, 32 and 63 | 0.0027% | 0.0040% | 0.0040% | at most 0.5% (own row line_history) | yes | CI, history |
| Tap interval mismatch, codes 7 and 55 | 1.07%, 2.44% | 1.38%, 2.46% | 1.68%, 2.47% | at most 5% | yes | CI, taps |
| Tap interval mismatch, 10 fixed-seed mismatch samples at tt, codes 7 and 55 | 2.63% worst (1.20 to 2.63%) | | | at most 5% | yes | CI, taps |
| Taps at rest with PRF held | 0.00014% from a rail | | | at most 5% (own row) | yes | CI, rest |
| Search logic bench and reset test | 0 failures, 0 unknown outputs (RTL) | | | 0 | yes | CI, logic |
| DRC and LVS of the drawn row, tap matching on it at codes 7 and 55 | 0 errors, LVS match (911 devices), 2.44% worst | | | 0, match, at most 5% | yes | CI, `signoff/delay_line.toml` |

The pulse bench splits the supply energy by block group (`hazel_pulse_blocks` has one supply pin per group). At tt, in pJ per PRF period, against the budgets of the plan:

| Block | Channel 1 (code 23) | Channel 2 (code 29) | Budget |
|---|---|---|---|
| delay line with code_drv | 20.87 | 20.78 | 20 |
| tap buffers and gate_and | 23.05 | 23.03 | 35 |
| pad driver, windows against the pull-up | 67.10 | 60.03 | 60 |
| prf_in and ring_buf | 2.25 | 2.25 | 5 |
| total | 113.27 | 106.09 | 120 (150 the limit) |

The window runs from PRF's fall to the end of the burst after the next rise, so it holds both PRF edges of one period, EN's fall with the return of the odd B lines included. The pad driver is over its share on both channels, because the pull-up conducts through every window and a longer Td means a longer window, and the delay line is 0.9 pJ over its share with the holders' gates on every tap. The total stays within the plan.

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

`bash .ci/run` in a clean clone of commit 1723b99 with an empty HOME, on 8 cores, ended SIGNOFF OPEN for `signoff/hazel_pulse.toml` (open: the model and flow rows) and SIGNOFF PASS for `signoff/delay_line.toml`, in 3130 s (52 min) of wall time and 19389 s (323 CPU-minutes) of CPU time, both printed by `.ci/run`. That is over the budget of 30 minutes and 150 CPU-minutes, and the row `ci_budget` in `signoff/pending` says so.

Each bench's CPU seconds (the command benches' own account of their ngspice runs; a deck is one single-threaded ngspice run, whose CPU is about its wall time) and wall seconds in that run, against a third of its limit:

| Bench | Limit | tt CPU / wall | ss_hot CPU / wall | ff_cold CPU / wall | Within a third |
|---|---|---|---|---|---|
| trim | 35 min | 1310 / 877 | 1411 / 973 | 4861 / 1898 | no |
| step | 45 min | 1751 / 1096 | 1753 / 1056 | 1627 / 1016 | no |
| wake | 30 min | 705 / 584 | 462 / 410 | 1094 / 785 | no at ff_cold |
| pulse | 20 min | 274 / 229 | 264 / 213 | 435 / 462 | no at ff_cold |
| taps, each of 13 runs | deck | 101 to 190 s wall each | | | |
| history | deck | 257 s wall at tt, 237 at ss_hot, 389 at ff_cold | | | |
| standby, rest | deck | rest 85 s at tt | | standby 281 s at ff, 80 C | |

The trim bench at ff_cold is the longest: about 1900 s of its 2100 s limit, so a slower machine would miss it. Its stretch search runs about ten 5 ps pulses there, because codes 23 to 63 give no main lobe above 2 GHz (design failures notes, "Trim bench CPU"). Every ngspice run of the macro first spends about 30 to 100 s expanding the kit's device subcircuits for its 2,000 devices, so the benches keep their runs in few processes. Each ngspice run of the macro holds about 1.5 GB, so `make test` runs signoff with at most five benches at once.

Every deck of the macro runs KLU. Each bench's solver and step were checked against a 1 ps Sparse run at tt, with the comparison beside the setting (design review, P5 and V1).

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
