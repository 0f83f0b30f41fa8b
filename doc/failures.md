# Design failures

Each entry gives what failed, why, and what fixed it.

## S0 base legs swapped in pulse mode

In a deck of the delay line alone at tt, T0 rested at 1.36 V and 0.11 V at code 63, the line rang with a period near 4 ns at code 32 with PRF held low, and the operating point failed at code 0. code_drv made BP = RING or STBY, so in pulse mode the PRF bank's base leg was off and the loop bank's base leg drove T0 from T16, closing a 17-stage ring. BP is now NAND(RING, STBYB): the PRF bank's base is on in pulse mode and standby, and the loop bank's base only in ring mode. The own row line_rest holds every tap within 5% of a rail with PRF held for 20 ns at codes 0, 32 and 63 (rest bench, 0.001% at tt after the fix).

## Netlists without junction areas

The netlist recipe with `lvs_netlist` set writes the kit symbols' LVS format, which has no ad, as, pd or ps, so every drain and source would have simulated with zero junction capacitance. `make netlists` sets `top_is_subckt` instead, which keeps the .subckt line and the symbols' full format.

## Combiner lost the burst on slow taps

The first xor2 took each tap straight into a pass gate and an inverter. A tap's edge takes 200 to 300 ps from 10% to 90% (every tap drives a whole stage input), which is about twice the tap spacing, so T0 and T1 were both mid-swing at once and the first level's output dipped to 1.5 V instead of 0 V (tt, code 17, macro deck with the pulse bench's sources). Only 4 of 16 edges reached G. Each xor2 input now starts with an inverter that squares the tap up before it is split, and that inverter is the only load the tap sees.

## True and complement paths of xor2 out of step

With the squaring inverter in place, the pass gate and the inverter that split each input into true and complement reached the XNOR core up to 20 ps apart, and the split inverter's falling edge lagged most. The eight input cases then spread over 20 to 38 ps in a lone-cell deck at tt. Widening the split inverter's NMOS past its PMOS and resizing the pass gate brought the spread to about 8 ps with sharp inputs, and 13 ps once the squaring inverter was widened to 4.0/2.2 for the taps. The pulse width that the first tree level makes from slow taps depends on the squaring inverter's threshold, which sets its 4.0/2.2 ratio.

## Combiner too slow for channel 2

At tt the macro gave 16 edges at code 17 (Td near 146 ps) but none at code 24 (Td near 126 ps). A lone xor2 passed no pulse narrower than about 110 ps at its input, because the complement node behind the pass gate and the core's output node, loaded by both orders of every stack, switch in about 100 ps, and every level of a 4-level xor2 tree carries pulses about Td wide. A resized cell built from two NAND2 and a third NAND2 brought code 24 to 16 edges but left the intervals between 85 and 178 ps, and the spectrum at code 17 had no main lobe above 2 GHz.

The first level's outputs are low pulses between the two taps of each pair, and no two of them overlap, so above the first level the XOR of the tree equals an OR. Levels 2 to 4 are now NAND2, NOR2 and NAND2, which need no complements and keep a pulse's width within a few ps. With the same xor2 at level 1, the burst at tt has 16 edges from code 17 to 28 (macro deck at a 2 ps step, intervals of 113 to 141 ps at code 23). Code 32 (about 4.9 GHz) still loses its level-1 pulses of 92 ps at the NOR2, and ss_hot asks for about 1.6 times the speed at the trimmed codes, so the combiner is not closed.

## Pad driver leakage in standby

The first pad driver drew 1.80 uA in standby at ff, 1.98 V and 80 C, almost all of it from standard-threshold PMOS of 0.15 um length that are off in standby (predriver stages and the STBY inverter). These four devices are now the kit's high-threshold PMOS, about 1.35 times wider to keep their drive, and the driver draws 22.6 nA there (pad-driver deck of the driver alone, ff at 1.98 V and 80 C).

## Burst narrowed at the gate and lost in the driver

With the NAND-NOR tree, BURST at tt had 16 even edges, yet the load showed no main lobe above 2 GHz. G's high pulses were 80 to 108 ps against low phases of 184 to 204 ps, and the driver's predriver then dropped pulses. gate_and's NAND3 pulled down faster than its 1.5 um PMOS pulled up, so every gated pulse was stretched by about 25 ps one way and the driver's four stages did not undo it. The NAND3's PMOS are now 2.2 um, and channel 1 (code 19) gives 16 edges at 3.548 GHz. Channel 2 (code 25) still gives 14: the first and ninth burst pulses, which are 10 to 20 ps narrower than the rest, shrink to about 30 and 75 ps through G's inverter and the predriver loses them. Widening G's PMOS alone makes the predriver widen the other phase instead, so the inverter and the predriver have to be balanced together.

The narrow first pulse came from the gate itself. Before a burst, gb sits at the full supply, but between pulses its 2.2 um PMOS brought it back only to about 1.6 V, so the first fall of each group crossed mid-rail later and lost about 40 ps at G (G's first pulse 58 ps against 110 to 160 ps for the rest at code 24, tt). Resizing the NAND3 and G's inverter in six variants moved the loss between the gate and the predriver without removing it. The NAND3 is now a NAND2 of BURST with an enable (P and arm through a NAND2 and an inverter, static through a burst), with a 5.0 um PMOS against a 3.0 um stack, and G's inverter is 7.5/2.5. The predriver's PMOS were about twice their NMOS, and with the kit's weak PMOS every stage rose slower than it fell, so the high pulses drifted wider through the burst until two merged at pgate. p1, p2, p3 and the ngate inverter now have PMOS about three times their NMOS (7.5/2.5, hvt 16/5, 36/12, hvt 27/9). Both channels give 16 edges at tt (pulse bench), and pgate and ngate carry all 16 edges at codes 18 and 24 (macro deck, 1 ps step). Code 28 still loses two pulses at tt.


## Burst lost at ss_hot

At ss_hot (ss, 1.62 V, 80 C) the delay line reaches the trimmed codes, but the burst does not survive the combiner, gate and driver. An FO2 to FO3 stage there takes 60 to 100 ps per edge, close to Td (125 ps for channel 2), so a node does not return to its rail between pulses and every stack skews the duty cycle. At code 18 (Td near 215 ps, about 2.3 GHz) the level-1 pulses are 223 ps wide, and each level then widens the high pulses (BURST 242 to 276 ps against 145 to 163 ps gaps, G 306 against 113), so the pad driver merges them. The same tree skews by 3 ps a level at ff_cold and 11 ps at tt. Four attempts are recorded here, each from macro decks at a 1 ps step with the bench's sources and load.

1. Gate and predriver rebalanced (the cells in main). At ss_hot, code 18 gives 16 edges at G but 4 at pgate, and code 24 gives 6 edges at G.
2. Level 1 as an AOI22 XOR of the squared taps, two stages from tap to pulse instead of four, under the NAND-NOR tree. Its pulse width moved from 72 to 166 ps at code 24, tt, for changes of 1 um in the squaring inverter or the AOI22, and at ss_hot code 52 (Td near 126 ps) the level-1 pulses were 21 to 117 ps and the burst was lost at level 2. Six sizings of the NAND2 and NOR2 levels on top of attempt 1 either collapsed the level-3 pulses at tt or left the burst broken at ss_hot.
3. An XOR tree on the pairs (Ti, Ti+8), then (i, i+4) and (i, i+2), so that levels 1 to 3 carry pulses of 8, 4 and 2 Td and only the last level makes Td-wide pulses. Levels 1 to 3 are clean at ss_hot, code 52 (third-level intervals 207 to 237 ps, 55 ps edges), but the last xor2's core node swings only between 0.3 and 1.1 V there and the burst breaks up. A last level built as an AOI22 on complementary third-level outputs (xor2 and a matched xnor2) scattered the burst's pulses from 93 to 150 ps at tt and lost the burst at ss_hot.
4. The pad driver alone, driven by a square burst through two inverters, with the standby-off PMOS at L=0.18 instead of hvt and the stage skews cancelled in pairs. At ss_hot with Td 125 ps it passes 12 of 16 edges with a swing of 389 mV at the load. It is better at ff_cold and worse at tt than the driver in main, so it was not adopted.

The rows that need a burst at ss_hot stay pending with these figures. The next step we see is to form the narrow pulses as late as possible, so that only the output stage carries Td-wide pulses. An output stage that is itself the last XOR needs stacked devices of twice the width, and their drain capacitance (about 1.3 pF on OUT) would put a pole near 1.8 GHz with the 50 ohm load, so that form needs a closer look before it is tried.

## Combiner leakage in standby

The standby bench gives 5.1 uA for the combiner and gate at ff, 1.98 V and 80 C. In standby every tap rests at a rail, so each cell is static, and almost all of the current is subthreshold leakage of standard-threshold PMOS that are off: 43 nA/um at L=0.15 there, against 0.04 nA/um for the NMOS (single devices in an operating-point deck). An xor2 draws 424 nA (its A-side squaring PMOS and B-side split PMOS are off), a NAND2 with both inputs high 242 nA, and gate_and 470 nA, most of it G's output PMOS. Four attempts are recorded, each checked for edges at pgate at tt, code 24, in the macro deck. The fourth is in main.

1. Every combiner and gate PMOS at L=0.18, which leaks 2.0 nA/um but keeps only 80% of the drive at tt. The level-1 pulses fell from 120 ps to a 73 ps runt and the burst was lost.
2. The PMOS that are off in standby as high-threshold devices (0.05 nA/um, 73% of the drive at tt), 1.37 times wider. Channel 2 fell to 14 edges at G. Each cell's change alone moves the burst's balance: gate_and's output PMOS and the latch keep 16 edges, the xor2 squaring or split PMOS or the NAND2 PMOS lose the burst at code 24.
3. A high-threshold PMOS header on the combiner's supply, off in standby. At 30, 60 and 100 um the supply droop during a burst lost channel 2 at tt (100 um: 12 edges at pgate).

The fourth attempt kept every device on the burst's edges except the xor2 core's PMOS. Those eight PMOS (two stacks of four, half of them off in standby) became high-threshold at 2.7 um, which keeps the 2.0 um standard devices' drive at tt, and gate_and's output PMOS (hvt 10.3 um), its latch and enable PMOS, and ring_buf's PMOS after the input became high-threshold too. Channel 2 keeps 16 edges at pgate at tt, and the standby bench gives 3.29 uA at ff_cold and 80 C (combiner and gate 2.81 uA, delay line 0.35 uA, prf_in and ring_buf 0.12 uA, driver 0.002 uA). The core width is a narrow choice: 2.0 and 3.2 um both lost the burst at code 24, tt, so the margin of the burst at tt is small and is listed with the combiner's other open points.

## Delay line leaked through its base legs in standby

The macro drew 13.9 uA in standby at ff, 1.98 V and 80 C, against 5 uA. The stages took 6.3 uA of it. Their base legs stayed on in standby, so each of the eight stages whose output rests low leaked through 22 um of standard-threshold PMOS (0.78 uA a stage). code_drv added 1.9 uA and prf_in 0.6 uA, almost all of it from standard-threshold PMOS that are off in standby.

The base PMOS enable of dl_stage is now a pair gated by EN1 and ENB1, one of which is low at every code. In standby code_drv drives both high, which stacks the base PMOS behind an off enable, and drives ENB0 low, so the 1-unit PMOS of leg 0 holds the high taps. Every tap rests within 20 uV of its rail. The PMOS of code_drv and prf_in that are off in standby are high-threshold and 1.35 times wider. The line, code_drv and prf_in now draw 0.35 uA together, almost all of it through leg 0 of the eight low stages.

## T0 interval long because of S0's idle bank

At tt and code 18 the interval from T0 to T1 was 18% longer than the mean of its direction. The idle loop bank had its input devices next to T0, and whichever of them T16 held on tied a floating stack node to T0. T0 then charged the loop bank's PMOS stack nodes as it rose and discharged its NMOS stack nodes as it fell. That charge comes late in the edge, so S1 lost more than T0's slew shows. The loop bank's NMOS enables now sit next to T0, which hides the NMOS stack nodes, and the PRF bank has 2.0 times the PMOS and 1.6 times the NMOS width of dl_stage, so T0 rises at the rate of a tap although it still charges the PMOS stack nodes. We tried the enables next to T0 in the PMOS half too, but then T16 carried the full channel of every loop input device and S16 ran up to 6.6% long, and the ring slowed by 4.8%.

The worst interval is now 2.96% at tt, 3.28% at ss_hot and 2.60% at ff_cold, and 3.49% over 10 mismatch samples at tt. Most of what is left is not in S0. The bench's first edge finds the floating stack nodes of disabled legs at their leakage level, while a later edge finds them at the rail, so the rises of the first edge are about 5% slower than those of the second.

## Channel 2 at ff_cold at the nominal code

main_corners asks for 16 edges at the nominal codes at every corner. At ff_cold code 24 runs near 5.6 GHz (Td near 89 ps), and the burst breaks up. Three designs are recorded, each from the pulse bench or a macro deck at a 1 ps step.

1. The first landing (NAND3 gate, predriver PMOS about twice their NMOS): the combiner gave 2 cycles at G.
2. The XOR tree on the pairs (Ti, Ti+8) with an AOI22 last level on complementary inputs (attempt 3 of Burst lost at ss_hot): 12 edges at G and 2 at pgate.
3. The cells in main: 12 edges at G, and the load's spectrum peaks near 11.6 GHz, so the bench gives no value. Channel 1 (code 18, about 5.1 GHz) gives 16 edges at G there.

The cause is the one of the ss_hot case, a chain whose stages take a large share of Td per edge, here because Td is short rather than because the stages are slow. The row stays pending with these figures.

## Channel 2 with mismatch at tt

The pulse bench with six fixed-seed mismatch samples at tt (`signoff sim signoff/hazel_pulse.toml pulse --corner tt --samples 6`) gives 16 edges on channel 1 in every sample, but channel 2 (code 24) gives 14 edges in one sample and in another a load spectrum with no main lobe above 2 GHz. The nominal run gives 16 on both. The burst's margin at tt is small (code 26 loses pulses at pgate, and the xor2 core PMOS width is a narrow choice), so mismatch in the tree or the gate moves the first pulse of a group below what the predriver passes. No row runs the pulse bench with mismatch, so this does not show in CI. It is the same open point as the speed at ss_hot and will be taken up with it.

## Extracted row: T0 and T16 heavier than the other taps

The first extraction of the drawn row (signoff/delay_line.toml, capacitance only) gave about 40 fF of wiring on T1 to T15, but 92 fF on T0 and 98 fF on T16, against the 5 fF a tap that the schematic's estimates carried. T0 carries S0's output strap across both of its banks, and T16 carried the 432 um return wire to S0. The taps bench on the extracted row gave 18.5 to 21.4% at every corner against the 5% row.

Printing every interval showed that only S16's was out (25% long at tt, code 18). T0's extra load moves S1 by about 2%, which the PRF bank's width already covers. The row now continues past T16 with two more stages, S17 and S18, on the same code, and S18 drives the return. T16 then carries a stage input and a tap wire like every other tap, and the long wire hangs on S18, whose delay only sets the ring's period. The ring has 19 stages, so the trim takes the ring frequency as fc/19 through k_ring. S16's interval is now 2% short of the mean at tt.

## Tap intervals on the first PRF edge

With S16 fixed, the extracted row still gave 5.1% at tt. On the first PRF edge after the operating point, every rising interval was 6% longer than on the second edge. The idle legs' PMOS stack nodes sit at their leakage level (near VSS) in the operating point, and the first rising edge of each stage has to charge them through the input device. After that they stay at VDD, because the enable device is off and the input device reconnects them only when OUT is high. The taps benches therefore time the second and third PRF edges, which is how the line runs. Only the first pulse after a long rest sees the slower edge, and the wake rows judge that pulse. The PRF half period in those benches is 4.5 ns. At 4 ns and code 18 the end of the previous edge at ss_hot was still in S17 and S18 when the next edge entered S1, and T1's falling interval came out 12 ps (5.5%) short; at 5.5 ns it was within 2% of the mean. The nominal codes are now 21 and 27, where 4.5 ns leaves about 0.7 ns at ss_hot.

## Code step at ff_cold with wider fingers

Drawing the 8-unit leg in one 8.0 um finger and the 32-unit leg in three 10.67 um fingers (instead of two 4.0 um and four 8.0 um) took the extracted row from 1,148 to 988 transistors. The step bench then gave 6.13% from code 31 to 32 at ff_cold (Td 78.1 to 73.3 ps), against 5%, and 4.61% from 7 to 8 at tt. The 32-unit leg came out stronger than legs 0 to 4 plus one unit, which we put down to the kit's model bins by finger width; we did not simulate the legs apart. With the narrower fingers back, the worst step is 4.11% at ff_cold and 4.57% at tt (code 15 to 16), so both legs keep them.

## Pulse formed on the pad (the fix for "Burst lost at ss_hot")

The combiner tree, gate_and and the predriver are gone. Seventeen tap buffers carry one edge each to eight two-NMOS windows on OUT against a 100 um PMOS pull-up, and EN gates the buffers. Each path from a tap to the pad now carries one edge per PRF edge, so no node but OUT has to pass a Td-wide pulse. In the first design runs on the extracted row, on a running edge and with a source standing in for EN, both channels gave 16 edges at the load at tt, ss_hot and ff_cold with nothing from the falling PRF edge, and the smallest cycle at ss_hot was 0.50 V (code 39) and 0.49 V (code 47). The figures of record are the pulse and trim benches' in the README.

## Falling PRF edge kicked the load through the window gates

While PRF is high every odd B is high. With an ordinary EN-side PMOS in the tap buffer's NAND, EN falling with PRF dropped all eight OUT-side window gates within about 60 ps, and their gate and channel charge kicked the load by -112 mV at tt, code 20 (extracted row), which the edge counter at the load saw as two edges on the falling PRF edge. The EN-side PMOS is now weak (0.42 um at L = 1), so EN falling barely moves B and each odd B falls with its own tap, 2 Td apart. The kick dropped to 18 mV at tt, 14 mV at ss_hot and 22 mV at ff_cold, with no edges, against the counter's 25 mV half band, so the margin at ff_cold is thin.

## EN late behind a NAND and three inverters

The first gate_and took PU from the old prf_in, where it hung off the receiver's first inverter, and drove EN through a NAND and three inverters. At code 63, where S0 and S1 are fastest, EN reached 0.9 VDD 183 ps after T1's edge at ff_cold and 241 ps after it at ss_hot (delay line extracted, EN loaded by a 1.3 pF ladder). PU now has a receiver of its own (PRF to an hvt 6/8 inverter to an hvt 32/8 inverter), and EN is a NAND of PU and armed into one 320/80 um inverter, four stages from PRF. EN then led T1 by 86 ps at ff_cold and 214 ps at ss_hot at T1's end of the row, and P became 5 to 8 ps earlier because prfb lost the old inverter's load.

## Ring prediction at ss_hot

With the pulse formed on the pad, the trim bench on running edges gives a ring prediction error of +0.26% at tt (codes 19 and 25), +0.94% at ff_cold (codes 6 and 10) and -1.84% at ss_hot (codes 40 and 49), against 1.5%. k_ring is 0.940, taken at tt at channel 2's code 25 on a running edge. The same calibration at tt at code 40 gives 0.929, so about 1.2 points of the ss_hot figure come from the code alone: at codes 19 and 25 the 32-unit leg is disabled and its stack nodes slow a pulse that follows a 9 ns rest, while the ring, which never rests, does not see them (finding D2). At ss_hot's codes that leg is on, and the pulse is faster against the ring. Attempt 1 is this landing. The history-free stage, in which no disabled leg's stack node floats onto a tap, is the fix that we expect to bring the spread within the 0.7% design target, and it is the next piece of work. The row stays pending at ss_hot, and an own row holds tt and ff_cold.

Attempt 2 was the CI run of 76136c5, which took the ring frequencies with PRF held high: the ring then runs about 0.9% faster at tt, ss_hot came to -0.70%, within the row, but ff_cold went to +1.81% and tt to +1.20%, because k_ring had been taken with PRF low. The ring runs went back to PRF low, as k_ring was taken, and the best figure at ss_hot on that footing stays -1.84%.

Attempt 3 found the loop delay that does not scale with the code (see "Loop bank's stack nodes in the ring") and met the row at every corner.

## Energy window missed EN's fall

The pulse bench takes the energy of one PRF period from PRF's fall at 0.2 ns to the end of the burst after the rise at 9.3 ns, with PRF high in the operating point. With PRF high the arm latch holds either state there, and Sparse's gmin stepping landed on "not armed", with EN already low, so the window held the falling sweep and the burst but not EN's fall and the return of the odd B lines, which every real period has. It also drew 53 uA of static current in the combiner at the start. KLU's operating point landed on the running state (armed, EN high, the odd B lines high), and the combiner's share rose from 23.0 to 26.9 pJ at tt, code 19. The decks now use KLU and carry a nodeset on the arm latch for the running state (Sparse's gmin stepping passed over the nodeset and still landed on "not armed"; KLU lands on the running state with or without it), and the energy is 117.6 and 109.6 pJ at tt (pulse bench, single run), against 150.

## Mode-change case without its pulse

The wake bench's case "RING rises with PRF high, 7 ns after a pulse" starts with PRF, RING and STBY low, where the line-clean and arm latches hold either state. Sparse's operating point landed on "not armed", so the PRF edge at 1 ns made no pulse and the case measured 0.04 mV of deviation on a macro that had done nothing (tt, code 19). With KLU and the nodeset on both latches, the pulse comes at 1 ns with 16 edges at the load, and RING rising 7 ns later gives 21.2 mV at OUT, against 100. The deviation cases also moved from the default 50 ps step, which read that peak 3.6% low against a 1 ps run, to the 5 ps pulse step (0.55% low).

## Enables next to OUT slowed the line

A first trial of the history-free stage, on the schematic row at tt with the combiner as load (not extracted, not drawn), moved every leg's enable devices next to OUT and its input devices to the rails. Td of the first PRF edge after the operating point then read 0.45% (code 0), 0.90% (19), 1.06% (32) and 1.32% (63) above an edge after a full 9 ns PRF cycle, against 4.47%, 3.51% and 2.55% at codes 0, 19 and 32 with the landed stage, but Td(63) rose from 64 to 117 ps: each enabled leg's stack node now swings with OUT and loads it, and ss_hot could no longer reach 4 GHz. A second trial keeps the landed order and adds to legs 0 to 5 of dl_stage an always-on NMOS (0.42/1.0, gate at VDD) from each NMOS stack node to VSS and a PMOS pair (1.0/1.0, gates EN1 and ENB1, as the base leg's enables, so off in standby) from each PMOS stack node to VDD, with S0's banks in the first form. A disabled leg's stack node then rests at its rail between edges whatever the rest before, and the first edge read within 0.014% of a running edge at codes 0, 19, 32 and 63, with Td(0) 209 ps and Td(63) 62 ps (landed stage, same bench: 246 and 64 ps running). This is the form for the history-free stage; it is not drawn or extracted yet.

## Source stepping moved the code step

To save CPU, the step, taps and ring decks once went straight to source stepping where the first Newton run failed (gminsteps=0), which reached the same operating point within 16 uV on the nodes that were compared at ff_cold. In CI the step bench then read 5.89% at ss_hot (codes 21 to 22, limit 5%) against 4.93% before: every first-edge Td from code 1 up was 0.2 to 5.9% longer, because the disabled legs' floating stack nodes, which the step bench's first edges depend on (finding D2), settle where the solver's path leaves them. The tap intervals at ss_hot, code 26, moved from 1.31% to 1.37%. The step and taps decks are back on gmin stepping. The ring decks keep source stepping, since ring frequency and start-up read the same at ff_cold (single trim run) and the ring never rests. The history-free stage removes the dependence.

## Ring prediction spread with the drawn holder stage

The holder stage and S0 with its enables next to T0 were drawn (DRC 0, LVS match) and tried on the extracted row in single runs. First edge against running edge came within 0.010% at codes 0, 32 and 63 at every corner (history deck). With k_ring at 0.940, trim at tt landed on codes 16 and 23 (fc +2.10% and +0.55%, ring error -1.76%), and at ss_hot on codes 39 and 49 (fc +4.27% and +6.73%, ring error -6.45%). 19 f_ring / fc reads 0.923 at tt, code 23, and 0.893 at ss_hot, code 39, a spread of 3.4% against 1.8% with the landed line. The pulse got faster with the holders and the ring less so. A likely cause, not yet separated by a run, is S0, which with S17 and S18 is in the ring but outside the pulse's taps, and the only one drawn in the other form: with its enables next to T0, its enabled legs' stack nodes now swing with T0, which slows S0 by an amount that varies with the corner. The trial is not landed. The next one keeps S0's landed order, or holds S0's idle legs another way, before k_ring is taken again.

A check on the schematic row (not extracted) separates the two parts. k = 19 f_ring / fc was taken as 38 Td / T_ring, with Td the running-edge mean of T1 to T15 and T_ring the period of the line in ring mode without the pad:

| Line | tt, code 19 | tt, code 40 | ss_hot, code 19 | ss_hot, code 40 |
|---|---|---|---|---|
| landed | 0.952 | 0.939 | 0.950 | 0.937 |
| holders, S0 with its enables next to T0 | 0.932 | 0.893 | 0.934 | 0.895 |
| holders, S0 as landed | 0.943 | 0.929 | 0.942 | 0.929 |

S0 in the other form is what widened the spread. With S0 as landed, the holders remove the history but leave k falling by about 1.4% from code 19 to code 40 at both corners, as much as the landed line does. So that part of the ring prediction error is not history (finding D2) but a delay in the loop that does not scale with the code. The schematic row has no return wire, so the candidates there are S0's banks and S18, which carries the return and ring_buf's input; none has been separated by a run yet. A history-free stage alone will not bring ring_predict at ss_hot within the row.

## Loop bank's stack nodes in the ring

A per-stage run on the schematic row at tt (ring mode against a running pulse, each stage's delay taken from its input's crossing to its output's, both edge directions averaged) put the whole loop excess in S0. S2 to S16 ran within 0.2% of their pulse-mode delays, S17 3.5 ps fast (no tap buffer on T17) and S18 3 ps slow (the loop's return), but S0 took 235.2 ps at code 19 against 132.0 ps for a tap stage, and 177.2 ps against 87.1 ps at code 40. Fitted as a + b / (22 + code), S0 carried a = 64 ps that does not scale with the code. Its loop bank has its NMOS enables next to T0, which keeps the idle bank's NMOS stack nodes off T0 in pulse mode ("T0 interval long because of S0's idle bank"). In ring mode, though, each enabled leg's stack node rises with T0 to about VDD - Vt, and the enable's gate and junction charge there grows with the code as the drive does, so it costs a fixed time on every rise of T0. The enables were L = 0.4, as in dl_stage.

Putting the loop bank's NMOS inputs next to T0 instead took k = 38 Td / T_ring from 0.9494 and 0.9376 (codes 19 and 40) to 0.9549 and 0.9574, but T0's interval in pulse mode went from 1.3% short to 4.6% long at code 19. Keeping the order and drawing those seven enables at L = 0.15 gave 0.9690 and 0.9661, a fall of 0.3% from code 19 to code 40 against 1.3%, with every pulse-mode stage delay unchanged to 0.1 ps, since the idle loop bank's enables are off in pulse mode. That is the fix. The drawn row is DRC clean and matches LVS, and tap_match_row reads 1.75% (signoff run on `signoff/delay_line.toml`).

On the extracted row the calibration at tt, code 25, gave k_ring 0.95981 (f_ring 200.17 MHz, fc 3.9625 GHz), so k_ring is now 0.960. Trim benches at each corner (single runs with `signoff sim ... trim`): ring prediction error +0.08% at tt (codes 19 and 25), -0.93% at ss_hot (codes 39 and 48) and +0.57% at ff_cold (codes 6 and 10), all within 1.5%. ss_hot now trims one code lower on both channels, with fc errors -0.08% and +1.09%. Standby current at ff, 80 C, is unchanged at 0.537 uA (line 0.402 uA), although the seven enables are shorter.

## Always-on holders broke the code step

The holder stage of "Ring prediction spread with the drawn holder stage" had an always-on NMOS (0.42/1.0, gate at VDD) and a PMOS pair on EN1 and ENB1 from each code leg's stack nodes to the rails. When a disabled leg's input device conducts, its holder joins OUT to the rail, so every disabled leg became a weak leg of about half a unit whatever its weight, and the binary weighting broke. On the extracted row at ss_hot the step bench read 7.42% from code 15 to 16 and 6.70% from 31 to 32 (limit 5%, single run), and on the schematic row at tt (running edges) 4.68% from 15 to 16 against 1.33% without holders. It was not landed.

## Holders held in standby leaked

Minimum holders gated by the tap two stages back (T(k-2) for stage k) are on only while their leg's input device is off, so they never join a rail to OUT. On the schematic row at tt the first edge then came within 0.012% of a running one at every code, and the largest step from 15 to 16 read 2.0% against 1.56% for the landed stage's first edges. In standby, though, the taps hold still, so half the holders kept their stack nodes at the rails, and each disabled input device leaked with the full supply across it: the line drew 1.25 uA at tt and 80 C against 0.048 uA. A cut-off device on ACT (NMOS) and ACTB (PMOS), which code_drv drives low and high in standby, did not help at first (1.19 uA), because the holders of one stage share a source, and leg 0's PMOS and leg 1's NMOS, which code_drv keeps on in standby to hold the taps, pulled the other legs' nodes to the rails through it. Those two legs now have their own cut-off device, and the line draws 0.050 uA at tt and 80 C (schematic, operating point at codes 0, 32 and 63).

## Code step with the holders

Drawn with binary leg widths, the history-free stage read a code step of 5.22% at tt and 5.63% at ss_hot from code 15 to 16 (step bench, extracted row, limit 5%), against 4.57% and 4.93% for the landed stage. A fit of 1/Td to the six code bits gave each leg's drive per nominal unit, relative to leg 0, as 1.17, 1.29, 1.33, 1.40 and 1.41 for legs 1 to 5 at ss_hot, so legs 0 to 3 together fell 2.3 units short of leg 4. A narrow leg drives less per micron, and when it is enabled it also gives up the charge of its held stack nodes, which does not scale with its width. Widening legs 0 to 3 by 36, 19, 10 and 6% overshot at leg 0 (5.06% from code 0 to 1 at tt), and leg 0 then went back to 26% wider. The step is now 4.69% at tt and 4.53% at ss_hot (single step runs), with the worst step from code 0 to 1, which the 22-unit base leg sets near 1/22.

## CI over its budget with the history-free row

The CI run of 2c2b84a, the first with the history-free row, was green (SIGNOFF OPEN and SIGNOFF PASS) but took 2785 s of wall time and 17909 s of CPU, against 45 minutes and 200 CPU-minutes; the run of a0bf6b4 before it took 2021 s and 11814 s. The row holds 1,452 transistors against 1,148, and every bench slowed with it. The trim bench at tt took 2314 CPU-seconds and 1596 s of wall time against its 35 minutes: with PRF held high, source stepping (gminsteps=0 in the ring deck) failed at tt and ngspice fell back to a transient operating point, 655 s on each channel against 38 to 66 s at the other corners. The same deck with gmin stepping took 63 s, and RING_CLK's first rise and the return's first crossing moved by 0.4 ps. The ring deck now uses gmin stepping. Single trim runs with it read every figure as CI did, within 0.003 ns of start-up and 0.001% of ring error, and took 1020, 1008 and 1518 CPU-seconds at tt, ss_hot and ff_cold against 2314, 1593 and 1306, which still leaves CI near 270 CPU-minutes. The step sweep at ff_cold took 2208 CPU-seconds and is the next item to cut. Source stepping (gminsteps=0) in the step deck is not the way: in single step runs on the history-free row it had done 50 of 64 codes at ss_hot and 26 at ff_cold after 14 minutes of wall time, where CI's gmin stepping finished all 64 in about 9 and 17 minutes, so those runs were stopped.


## Tap matching at the trimmed codes

The taps decks ran codes 20 and 26 at every corner, on the second and third PRF edges after 4.4 ns phases. Moved to codes 7 and 55, which bound the nominal codes of every corner, and to the pulse bench's edges (PRF high in the operating point, falling at 0.2 ns, rising after 9 ns low), the worst interval at code 7 reads 9.08% at tt and about 8% at ff_cold against the 5% limit, and 2.76% at code 55 (taps deck, extracted row; a 1 ps Sparse run at tt read 9.34% and 2.62%). It is always the interval from T0 to T1, on the falling PRF edge, and it grows with the time PRF has rested: at tt, code 7, S1's falling interval read 211.4 ps with the falling edge 0.2 ns after T16 had settled, 221.5 ps after 4.4 ns high, 224.6 ps after 9 ns high and about 235 ps from the operating point, against a mean of 215 ps. The rising interval read 225.3 ps on the first edge after the operating point and 215.3 ps after 4.6 or 9 ns low.

S1's holders were tied off in the row, because T0's own input changes with the mode, so at code 7 the 56 units of disabled legs in S1 floated as the whole line's did before the holders. Gating S1's holders with P, S0's input in pulse mode, took the figure from 8.15% to 6.35% on the schematic row at tt (taps deck with `--schematic`, reltol 1e-4, 20 ps). The rest was T0's rise. At code 7 the idle drains on T0 (both of S0's banks) outweigh the enabled legs, and with S0's base PMOS at twice a stage's, S1's falling interval on the first falling PRF edge read 201.9 ps against a mean of 189.5 ps on the schematic row at tt. A base PMOS of 66 um read 181.4 ps and one of 55 um 190.9 ps, while code 55 moved from -3.4% to -3.2% on its worst interval. Holders on S0's PRF bank, gated by the node before P's last inverter, moved S1's interval by 0.4 ps on the falling edge and 0.9 ps on a rising edge after PRF had rested low, so they were not drawn.

The row now has S1's holders on P, carried on metal4 from S0's input bar, and S0's base PMOS at 55 um in five fingers (DRC 0, LVS 911 devices match). On the extracted row the taps deck reads 1.16% and 2.44% at codes 7 and 55 at tt, 1.58% and 2.44% at ss_hot and 1.70% and 2.72% at ff_cold, and 1.15 to 2.63% over the ten mismatch samples at tt (`signoff sim` of the taps bench at each corner). In ring mode P is held, so one side of S1's holders stays on and its idle legs add a little drive on one edge of the loop. At code 7 on the schematic row the ring period moved by -0.18% with PRF held high and +0.06% with PRF held low, against a difference of 0.7% between the two PRF levels that the landed row already had.

## Step sweep in one transient

The step bench now runs each half of the codes in one transient, with PWL code sources that move between PRF edges, so one operating point serves 32 codes. After a code change code_drv's enables along the row take 2 to 3 ns to settle at tt: with 1 ns between the code change and the PRF edge, Td(32) read 2.9% long, so every code now waits 4 ns. At reltol 1e-4 the first edge after the operating point at ff_cold read Td(0) 0.25% short, so each part runs its first code once unmeasured. At tt the sweep's cost is the transient itself, not the operating point (about 3 s against 50 s at code 0), so the change saved CPU only at ff_cold, where each code's operating point had gone through gmin stepping (2208 CPU-seconds before, about 1220 after).

## Trim bench CPU

A ring run at tt, code 32, took 2.3 s for its operating point and 54 s for 11.2 ns of transient at the 10 ps step, against about 15 s to read the netlist. The bench now keeps the macro loaded in ngspice servers in pipe mode, runs three simulations at once, and runs in idle slots the codes that the searches are predicted to ask for next. The liveness run, ten periods after start-up, took 161 s at the default reltol and 61 s at reltol 1e-2, where it read the period 2.7% long, which only moves its stop. At ff_cold code 63 gives no main lobe above 2 GHz, and finding the highest valid code takes seven running pulses (code 22, 5.078 GHz, in a single trim run). Short probes on the first PRF edge after an operating point with PRF low were tried in their place and gave no pulse at all, since the arm latch sets only in a low phase that began after STBY and RING fell, which an operating point does not give. The search runs on running pulses, and at ff_cold the bench took about 18 minutes of wall time, over a third of its limit.

Codes whose count lies more than 8% from both targets are now read at the liveness run's settings, which always read the ring slow (2 to 7% at the three corners), so such a reading cannot turn a search decision, and a code near a target, the trimmed code and its neighbours always come from 10 ps runs. At tt this took the bench from 1363 to 1144 CPU-seconds. At ff_cold the stretch search still needs about ten pulses at 270 CPU-seconds each, and channel 2's code as its lower bound saved none of them (37, 24, 18, 21, 22 and 23 against 31, 15, 23, 19, 21 and 22). It now probes two codes at a time on a second pulse server, which opens only while a probe waits. A single trim run at ff_cold on the loaded machine then took 1435 s of wall time and 4418 CPU-seconds (`signoff sim` of the trim bench), still over a third of the limit; the stretch's pulses are about 60% of that CPU.

## Step figure at trtol 14

The step bench ran KLU at reltol 1e-4 with trtol 14, which had matched a 1 ps Sparse run of codes 0 and 1 within 0.007 points in one run. Repeating the pair of codes 0 and 1 in one transient read 4.7425, 4.7218, 4.6705 and 4.6790%, against 4.6840% in a 1 ps Sparse run of the same schedule, so the figure moved with the time steps by up to 0.058 points where a tenth of its margin is 0.03. At the default trtol the repeats read 4.6796, 4.6815 and 4.6791%, and the bench now runs there, with P falling five stages behind the rising sweep so that the falling sweep ends within the next settle. The scatter is all in code 0's edge; Td(1) repeats within 0.005%.


## Wake cases from a set-latch operating point

The wake bench's mode-change run and its cases from a burst's end let PRF rise at 1 ns from an operating point in which nodesets set the line-clean and arm latches. In CI of 79fc618 at ff_cold the operating point of those runs went through true gmin stepping and landed with the latches clear, so no burst came at 1 ns: RING rising read 0.029 mV, the bursts before STBY rose had no edge at the load, and pad_dev_mv was not printed, so wake_hold had no value at ff_cold. Both runs now start with PRF high, let it fall at 0.2 ns and rise at 9.3 ns, so the first burst follows a full low phase as in operation. A single wake run at ff_cold then read 24.18 mV with RING rising and 16 edges before each STBY rise (`signoff sim` of the wake bench, 747 CPU-seconds).
