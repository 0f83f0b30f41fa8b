# Runs at the crossings

The configured corners pair slow transistors with low supply, heat and high passives (ss_hot), and fast transistors with high supply, cold and low passives (ff_cold). We ran each block's shortest bench once, outside CI, at four crossings that break those pairings. Every figure below comes from commit d509d9f, with the delay line as the drawn row dl_row extracted by signoff from the GDS of `make layout`, and code_drv, prf_in, gate_and, the tap buffers, the pad driver and ring_buf as schematics ("extracted row with the schematic blocks"). The ring has 19 stages and k_ring is 0.960.

| Crossing | Corner name | Process | VDD | Temperature | Res and cap |
|---|---|---|---|---|---|
| X1 slow and cold | x1_ss_cold | ss | 1.62 V | -20 C | high |
| X2 fast and hot at low supply | x2_ff_hot_low | ff | 1.62 V | 80 C | low |
| X3 passives against transistors, slow | x3_ss_rc_low | ss | 1.62 V | 80 C | low |
| X4 passives against transistors, fast | x4_ff_rc_high | ff | 1.98 V | -20 C | high |

## Setup

The crossings are four `[[corner]]` entries, one per row of the table above, appended to a scratch copy of `signoff/hazel_pulse.toml` at `build/crossings.toml`. The locked limits file is not touched, and `signoff validate` accepts the copy. After `make netlists layout`, each bench was run from the project's root as

    signoff sim build/crossings.toml BENCH --corner NAME --out build/signoff/x_BENCH_NAME

with `--samples 0` for taps, so that the ten mismatch samples of tap_match_mc do not start. The standby bench moves itself to 80 C for the leakage row, so standby was also run at X1 and X4 with `--at temp=-20`.

The pulse bench takes its codes from the table of nominal codes, which holds tt, ss_hot and ff_cold only, and it stops at any other corner. The pulse command in the scratch configuration therefore points at a scratch copy of the bench that lends each crossing the codes of the nearest configured corner:

- X1 takes ss_hot's codes 39 and 48 (same process and supply).
- X2 takes ss_hot's codes 39 and 48 (same supply and temperature). One more run gave it tt's codes 19 and 25, which lie nearer the codes that its trim finds.
- X4 takes ff_cold's codes 6 and 10 (same transistors, supply and temperature).

The run of X2 at tt's codes was made from a clean export of commit d509d9f, with a second scratch configuration (`build/crossings_tt.toml`) whose pulse command lends X2 tt's codes. A standby run at X4 from the same export used cell netlists identical byte for byte to those of the other runs and printed the same figures.

X3 and X4 have the transistors, supply and temperature of ss_hot and ff_cold. The netlists hold no kit resistor or capacitor. The schematic blocks carry MOSFETs and ideal wire-estimate capacitors, and the extraction gives the row's wire loads as ideal capacitors, so the res and cap corner files reach nothing. The runs confirm it digit for digit:

- pulse at X4 prints every figure of pulse at ff_cold.
- standby at X3 prints every figure of standby at ss_hot, and standby at X4 every figure of standby at ff_cold, all at 80 C.

X3 and X4 were therefore run only with the standby bench, and X4 once more with the pulse bench.

## Delay line

taps bench at codes 20 and 26, worst tap interval against the mean of its edge direction (limit 5%). Extracted row with the schematic blocks, commit d509d9f, `signoff sim build/crossings.toml taps --corner NAME --samples 0`.

| Crossing | Mean interval rising, falling, code 20 | Mean interval rising, falling, code 26 | Mismatch, code 20 and 26 | Met |
|---|---|---|---|---|
| X1 | 228.8, 178.7 ps | 202.6, 157.9 ps | 3.65% and 3.74% | yes |
| X2 | 147.5, 175.7 ps | 129.5, 153.6 ps | 2.25% and 1.91% | yes |

X1 has the larger mismatch of the two. Its rising intervals are 28% longer than its falling ones, while at X2 the falling intervals are the longer by 19%.

## Ring loop, ring_buf and the search

trim bench, both channels. Extracted row with the schematic blocks, commit d509d9f, `signoff sim build/crossings.toml trim --corner NAME`. The bench runs the search logic (trim_search in Icarus) with RING_CLK at the frequency that the ring gives at each code it asks for, over a window of 256 reference cycles at 10 MHz. It then runs the ring's start-up and the pulse at the code the search lands on.

| Crossing | Channel | Target | Codes visited | Code | Count at code - 1, code, code + 1 | Beyond the nearest |
|---|---|---|---|---|---|---|
| X1 | 1 | 1132 | 32 48 40 36 38 39 40 | 40 | 1113, 1138, 1151 | 0 |
| X1 | 2 | 1293 | 32 48 56 52 50 49 50 | 49 | 1280, 1292, 1310 | 0 |
| X2 | 1 | 1132 | 32 16 24 28 26 27 | 26 | 1106, 1128, 1150 | 0 |
| X2 | 2 | 1293 | 32 48 40 36 34 33 | 32 | 1242, 1284, 1307 | 0 |

The search ends on the nearest code at both crossings (limit 0 counts). X1 lands next to ss_hot's nominal codes (39 and 48), and X2 between those of tt (19 and 25) and ss_hot. At code 32 the ring runs at 156.79 MHz at X1 and 200.74 MHz at X2.

The ring prediction is 19 f_ring / k_ring at the trimmed code, against the pulse's fc at the same code (limit 1.5%). Start-up runs from RING's rise to the first counter edge (limit 10 ns).

| Crossing | Channel (code) | f_ring | Predicted fc | Pulse fc | Prediction error | Start-up, PRF low and high |
|---|---|---|---|---|---|---|
| X1 | 1 (40) | 177.73 MHz | 3.518 GHz | 3.538 GHz | -0.57% | 6.72, 4.69 ns |
| X1 | 2 (49) | 201.95 MHz | 3.997 GHz | 4.028 GHz | -0.76% | 5.97, 4.21 ns |
| X2 | 1 (26) | 176.26 MHz | 3.488 GHz | 3.492 GHz | -0.11% | 6.56, 4.06 ns |
| X2 | 2 (32) | 200.74 MHz | 3.973 GHz | 3.981 GHz | -0.20% | 5.95, 3.97 ns |

The prediction is met at both crossings. The ring started at every code that the bench ran, and ran ten periods after start-up at the trimmed codes.

## Combiner, gate and pad driver

The same trim runs give the pulse at the trimmed codes and at code 63 (fc limit 4% about the channel's goal, BW10 at least 500 MHz, swing at least 400 mV at ss_hot, 16 edges at the load). Extracted row with the schematic blocks, commit d509d9f, `signoff sim build/crossings.toml trim --corner NAME`.

| Crossing | Channel (code) | fc | Error | BW10 | Swing | Edges at the load |
|---|---|---|---|---|---|---|
| X1 | 1 (40) | 3.538 GHz | +1.08% | 677 MHz | 578 mV | 16 |
| X1 | 2 (49) | 4.028 GHz | +0.69% | 768 MHz | 568 mV | 16 |
| X1 | code 63 | 4.717 GHz | | 892 MHz | 540 mV | 16 |
| X2 | 1 (26) | 3.492 GHz | -0.22% | 663 MHz | 479 mV | 16 |
| X2 | 2 (32) | 3.981 GHz | -0.48% | 758 MHz | 443 mV | 16 |
| X2 | code 63 | 6.232 GHz | | 1167 MHz | 330 mV | 16 |

The pulse bench runs both channels at the lent nominal codes and code 63 for EN's lead. Extracted row with the schematic blocks, commit d509d9f, `signoff sim build/crossings.toml pulse --corner NAME` (X2 at tt's codes with `build/crossings_tt.toml`). The codes are not trimmed for the crossing, so fc is off its goal wherever the lent codes do not fit. Energy is per PRF period.

| Crossing | Codes of | Channel (code) | fc | Error | BW10 | Swing | Edges at the load | Energy |
|---|---|---|---|---|---|---|---|---|
| X1 | ss_hot | 1 (39) | 3.461 GHz | -1.13% | 664 MHz | 582 mV | 16 | 71.8 pJ |
| X1 | ss_hot | 2 (48) | 3.987 GHz | -0.33% | 760 MHz | 568 mV | 16 | 66.9 pJ |
| X2 | ss_hot | 1 (39) | 4.477 GHz | +27.90% | 851 MHz | 413 mV | 16 | 77.6 pJ |
| X2 | ss_hot | 2 (48) | 5.182 GHz | +29.56% | 981 MHz | 380 mV | 16 | 72.6 pJ |
| X2 | tt | 1 (19) | 2.981 GHz | -14.84% | 562 MHz | 520 mV | 16 | 95.4 pJ |
| X2 | tt | 2 (25) | 3.423 GHz | -14.43% | 649 MHz | 485 mV | 16 | 88.6 pJ |
| X4 | ff_cold | 1 (6) | 3.521 GHz | +0.59% | 694 MHz | 822 mV | 16 | 169.8 pJ |
| X4 | ff_cold | 2 (10) | 4.002 GHz | +0.05% | 795 MHz | 746 mV | 16 | 159.2 pJ |

EN leads T1's edge at its tap buffer's NAND by at least 510 ps at X1, 386 ps at X2 and 274.5 ps at X4, each the worst of the nominal codes and code 63 (limit 50 ps). No falling PRF edge emitted an edge in any run.

signoff sim judges every row of a bench at the corner it is given, including rows that the specification sets at tt alone. So the pulse runs at X2 report main_typ as missed (fc at borrowed codes), and the runs at X4 and ff_cold report the energy row as missed (169.8 pJ against 150 pJ, which the specification sets at tt). Those commands exit with status 1 for that reason alone. Every simulation in them finished and printed its figures.

## Standby

standby bench, the worse of the two PRF levels, in uA (limit 5 uA, which the specification sets at ff and 80 C). Extracted row with the schematic blocks, commit d509d9f, `signoff sim build/crossings.toml standby --corner NAME`, with `--at temp=-20` for the rows at -20 C.

| Crossing | Temperature | Total | Delay line with code_drv | Tap buffers and gate_and | prf_in and ring_buf | Driver |
|---|---|---|---|---|---|---|
| X1 | -20 C | 0.00082 | 0.00062 | 0.00017 | 0.00002 | 0.00001 |
| X1 | 80 C | 0.0109 | 0.0081 | 0.0010 | 0.0007 | 0.0010 |
| X2 | 80 C | 0.272 | 0.204 | 0.007 | 0.058 | 0.002 |
| X3 | 80 C | 0.0109 | 0.0081 | 0.0010 | 0.0007 | 0.0010 |
| X4 | -20 C | 0.0050 | 0.0037 | 0.0006 | 0.0007 | 0.00002 |
| X4 | 80 C | 0.537 | 0.402 | 0.010 | 0.122 | 0.003 |

X4 at 80 C is the condition of the leakage row, and it equals ff_cold there. X1 at 80 C is ss_hot's transistors, supply and temperature, so it equals X3 and ss_hot. At -20 C signoff reports both totals as not measured, because it reads a value that far below the limit as a missing unit prefix. The bench printed the values above, and they are the bench's own figures.

## Where a block stops working

No block stops working at a crossing.

- The delay line meets tap matching at X1 and X2, with X1 the tightest at 3.74%.
- The search finds the nearest code at X1 and X2, the ring prediction stays within -0.76%, and start-up within 6.72 ns.
- The combiner, gate and driver give 16 edges at the load in every run, up to 6.23 GHz at X2's code 63. The smallest swing at a trimmed code is 443 mV at X2, channel 2. The swing falls as fc rises at X2, to 380 mV at 5.18 GHz and 330 mV at 6.23 GHz, which no trimmed code reaches.
- Standby current stays at or below 0.54 uA, against 5 uA.

## Not run

- The trim and taps benches at X3 and X4, and the pulse bench at X3, because on these netlists the two crossings equal ss_hot and ff_cold.
- The wake, step and rest benches, and the mismatch samples, at every crossing.
