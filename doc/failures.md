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

With the NAND-NOR tree, BURST at tt had 16 even edges, yet the load showed no main lobe above 2 GHz. G's high pulses were 80 to 108 ps against low phases of 184 to 204 ps, and the driver's predriver then dropped pulses. gate_and's NAND3 pulled down faster than its 1.5 um PMOS pulled up, so every gated pulse was stretched by about 25 ps one way and the driver's four stages did not undo it. The NAND3's PMOS are now 2.2 um, and channel 1 (code 19) gives 16 edges at 3.548 GHz. Channel 2 (code 25) still gives 14: the first and ninth burst pulses, which are 10 to 20 ps narrower than the rest, shrink to about 30 and 75 ps through G's inverter and the predriver loses them. Widening G's PMOS alone makes the predriver widen the other phase instead, so the inverter and the predriver have to be balanced together. Still open.
