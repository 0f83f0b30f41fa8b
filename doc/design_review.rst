Design review
=============

The plan was reviewed before design work by readers who had no part in it, and again after the
first landing, with trial decks. Every finding below is a concrete failing case. The last column
names the bench, row or run that now covers it, or the part that will add it and is still listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - STBY falls while PRF is high. The arm latch could open on the same edge that leaves the
       receiver, and a burst would leave with the EN lines still charging.
     - high
     - The arm latch is cleared at once by STBY or RING and can be set only in a low phase of the
       ungated receiver.
     - wake bench, case with PRF high (wake_hold)
   * - R2
     - RING rises while PRF is high. An armed latch would let the ring through to OUT.
     - medium
     - RING clears the arm latch as STBY does.
     - wake bench, RING case (wake_hold)
   * - R3
     - The idle loop bank loads T0, so 17 f_ring reads about 1.8% below fc.
     - high
     - fc is predicted as 19 f_ring / k_ring with one constant k_ring, taken at tt (the ring
       has 19 stages since L11). The idle drains are kept small. k_ring is taken at channel
       2's nominal code at tt on a running edge, since D7: 0.970 at code 29 on the extracted
       history-free row with the pulse formed on the pad, the loop bank's NMOS enables at
       L = 0.15, S1's holders on P and S0's base PMOS at 55 um (``tclsh benches/trim.tcl
       --calibrate`` in the trim bench's environment at tt). The loop
       bank's enabled stack nodes had cost S0 a fixed time in ring mode, so that k_ring fell
       with the code (design failures notes, "Loop bank's stack nodes in the ring").
     - trim bench (ring_predict)
   * - R4
     - Burst shape and combiner skew were missing from the ring budget, which then summed to
       about 1.4% against 1.5%.
     - medium
     - The systematic parts go into k_ring and the budget holds only their spread. The plan
       matches xor2 to 1 ps; the first cut spreads over 13 ps across its input cases at tt, and
       since L5 only level 1 is xor2.
     - trim bench (ring_predict); the pulse bench prints fc at both codes
   * - R5
     - Half a code step near codes 0 to 5 at ff_cold is 2.0 to 2.5%, not 1.5%.
     - medium
     - Half a step is budgeted at 2.5% and Td(0) aimed near 165 ps at ff_cold.
     - trim bench (fc_ch1, fc_ch2 at ff_cold); step bench
   * - R6
     - A result at code 0 or 63 asks for a neighbour outside 0 to 63, and an unsigned distance
       wraps.
     - medium
     - Neighbours are clamped, distances are absolute, no c + 1 step at 63.
     - logic bench cases below code 0 and above code 63
   * - R7
     - With 4 ns PRF phases at ss_hot the burst of one edge runs into the next.
     - medium
     - PRF phases are at least 9 ns.
     - pulse bench at 50 MHz with a 9 ns high phase (main_corners)
   * - R8
     - The model compared at code 0 (ss_hot) or 63 (ff_cold) puts the main lobe outside the
       measurement grid.
     - high
     - The model is compared at code 32 and at its own codes for both channels. A point off the
       grid is an error.
     - spectral tests (band off the grid must fail); model bench not built yet
   * - R9
     - A line drawn one device a finger extracts to about 6,500 devices and CI takes hours.
     - high
     - Legs are drawn with as few fingers as the 11.5 um PMOS and 5.12 um NMOS rows allow,
       except the 8-unit and 32-unit legs, which keep 4.0 and 8.0 um fingers: in one and
       three wider fingers the kit's width bins made the 32-unit leg too strong and the code
       step from 31 to 32 reached 6.1% at ff_cold (4.1% worst with the narrower fingers).
       The row with S17 and S18 and the history-free stage's holders extracts to 1,452
       transistors, one a finger (911 after LVS merges parallel fingers), against the plan's
       800 for the line. The benches' code changes alter the
       code sources in place, because alterparam and reset parse the extracted row again
       (about 20 s a code at tt).
     - ``signoff/delay_line.toml`` (DRC, LVS, extraction and the extracted row's taps bench);
       every bench of ``signoff/hazel_pulse.toml`` runs the extracted row; CI wall time
   * - R10
     - The bench table costs about 216 CPU-minutes with fault reruns.
     - medium
     - The step sweep runs in one ngspice process, fixed-step runs cover one burst.
     - CI wall time printed by ``.ci/run``
   * - R11
     - RING rising with PRF low gives an immediate RING_CLK edge even from a dead loop.
     - low
     - Ring start-up is taken to the first RING_CLK rise that follows a fall, from both PRF
       levels.
     - trim bench (ring_start)
   * - R12
     - Code 63 at ff_cold rings near 800 MHz, above the planned prescaler speed.
     - medium
     - The prescaler and its constraints are timed at 850 MHz.
     - not built yet (flow bench)
   * - R13
     - A slow code driver after standby gives a first pulse with 16 edges near Td(0), about
       2 GHz, and every wake row passes.
     - high
     - The wake bench measures the first pulse's fc and counts its edges only within 0.7% of a
       settled pulse at the same code.
     - wake bench (wake_edges)
   * - R14
     - Standby entered as a burst ends leaves the coupling capacitor about 0.8 V short. A keeper
       alone recharges it in about 100 ns, so a wake 30 ns later steps OUT by about 0.6 V.
     - high
     - The strong PMOS of the pad driver stays on through standby, so the capacitor recharges
       with the driver's own time constant.
     - wake bench, STBY rising at a burst's end and falling 10 ns and 30 ns later (wake_hold)
   * - R15
     - With a 100 MHz reference and a fixed 3-cycle wait, the count is read while the ring
       domain is still counting.
     - medium
     - The count is read only after the ring domain acknowledges that the counter stopped.
     - logic bench at 10 MHz and 100 MHz (logic_bench)
   * - L1
     - In pulse mode S0's loop bank base was on and its PRF bank base off: T0 rested mid-rail
       and the line rang with PRF held.
     - high
     - code_drv makes BP = NAND(RING, STBYB), so the PRF bank base is on in pulse mode and
       standby and the loop bank base only in ring mode.
     - own row line_rest (rest bench)
   * - L2
     - Measured range of dl_stage in a trial chain: Td(0)/Td(63) near 3.9 at every corner, largest
       step 4.1% at code 0.
     - measured
     - None needed.
     - step bench (code_step); taps bench for the rise and fall split
   * - L3
     - xschem's plain netlist comments out the .subckt line, and the kit's model check stops a
       plain ngspice run.
     - low
     - Netlists are written with ``top_is_subckt`` and benches run through ``signoff sim``.
       ``lvs_netlist`` is not used because it drops the junction areas.
     - ``make netlists``; every bench
   * - L4
     - A fixed 1 ps step over a whole PRF period costs minutes per run.
     - medium
     - Fixed-step runs cover one burst window. Ring, step and standby runs use the default
       step, and only measured nodes are saved.
     - CPU time of each bench, recorded in the README
   * - L5
     - A tree of 15 xor2 loses the burst above about 3.7 GHz at tt: every level carries pulses
       about Td wide, and a static xor2 with a complement split passes none under about 110 ps.
     - high
     - Architecture change: level 1 stays 8 xor2 on tap pairs, and levels 2 to 4 are NAND2,
       NOR2 and NAND2. The level-1 pulses never overlap, so their OR is their XOR. The combiner
       skew term of the ring budget now comes from level 1 alone.
     - pulse bench (main_typ, main_corners); code 32 and ss_hot still open in
       ``signoff/pending``
   * - L6
     - Channel 2 at tt gave 14 edges. Between pulses the gate's NAND3 brought gb back only to
       about 1.6 V, so the first pulse of each group reached G about 40 ps narrower than the
       rest, and the predriver, with PMOS twice their NMOS, let the high pulses drift wider
       through the burst until two merged at pgate.
     - high
     - gate_and gates BURST with a NAND2 whose other input is an enable (P and arm, static
       through a burst), and the predriver's PMOS are about three times their NMOS. Code 28
       still loses two pulses at tt.
     - pulse bench (main_corners at tt)
   * - L7
     - At ss_hot every stage after the delay line takes 60 to 100 ps an edge, close to Td, and
       each NAND2 or NOR2 level widens the high pulses by up to 33 ps (3 ps at ff_cold), so the
       burst is lost before the pad at the trimmed codes.
     - high
     - None yet. Four attempts are recorded in the design failures notes (Burst lost at
       ss_hot), with the figures of each.
     - every row that needs a burst at ss_hot, in ``signoff/pending``
   * - L8
     - Standby drew 13.9 uA at ff, 1.98 V and 80 C. The delay line's base legs stayed on, so
       each low stage leaked through 22 um of standard-threshold PMOS, and every standard PMOS
       that is off in standby leaked about 43 nA/um, in code_drv, prf_in and the combiner.
     - high
     - code_drv stacks the base PMOS behind an off enable in standby and leg 0 holds the taps.
       PMOS that are off in standby are high-threshold where the burst's edges allow it (the
       xor2 core, gate_and's output, latch and enable, ring_buf, code_drv, prf_in). 3.29 uA.
     - standby bench (leakage), which prints the current of each block group
   * - L9
     - T0's interval was 18% long at tt. The idle loop bank tied its floating stack nodes to T0,
       whose charge arrives late in the edge.
     - high
     - The loop bank's NMOS enables sit next to T0, and the PRF bank is 2.0 times the PMOS and
       1.6 times the NMOS of a stage. Worst interval 2.96% at tt, 3.49% over 10 mismatch
       samples. The larger PRF bank slows the ring by about 3%, which k_ring takes up.
     - taps bench (tap_match, tap_match_mc)
   * - L10
     - The crossings that set passives against transistors (ss with res and cap low, ff with
       res and cap high) give exactly ss_hot and ff_cold: the schematic holds no kit resistor or
       capacitor, so the res and cap corner files reach nothing.
     - low
     - None on the schematic. The crossings become distinct once extracted wiring or kit
       passives enter the netlist.
     - ``doc/crossings.md``; to be run again on the extracted line
   * - L11
     - On the first extraction, S16's interval was 25% long at tt: T16 carried the 432 um return
       wire to S0 (98 fF against about 40 fF on T1 to T15).
     - high
     - Two more stages on the same code, S17 and S18, follow T16, and S18 drives the return.
       T16 then carries a stage input and a tap wire like every other tap. The ring has 19
       stages and runs near fc/19.
     - ``signoff/delay_line.toml`` (tap_match_row); taps bench (tap_match, tap_match_mc)
   * - L12
     - The first PRF edge after the operating point gave every rising interval 6% long, which
       read as 5.1% mismatch at tt. The idle legs' PMOS stack nodes start at their leakage
       level and are charged once, through the input device.
     - medium
     - The taps benches time the second and third PRF edges, with a 4.5 ns half period so
       that S17 and S18 have settled at ss_hot. The first pulse after a long rest is judged by
       the wake rows.
     - taps benches; wake bench (wake_pulse, wake_edges)
   * - D1
     - ss_hot at the trimmed codes. The XOR pair level, the NAND-NOR tree, gate_and and the
       four-stage predriver carried Td-wide pulses through about 13 stages of 60 to 100 ps an
       edge, so the burst was lost before the pad.
     - high
     - The pulse is formed on the pad. Seventeen tap_buf carry one edge each to eight
       two-NMOS windows on OUT against a ratioed PMOS pull-up, gated by EN.
     - every row at ss_hot; pulse bench (main_corners) at every corner
   * - D2
     - Every pulse was measured on the first PRF edge after the operating point, where the
       disabled legs' stack nodes sit at their leakage level. At tt, code 20, that edge gave
       fc 2.74% below a running edge, and k_ring was fitted on it.
     - high
     - Every pulse is measured on a running edge: PRF starts high, falls, and the measured
       rising edge follows a 9 ns low phase. The wake bench compares the first pulse after
       standby with a running pulse. Since then the stage is history-free: minimum holders,
       gated by the tap two stages back and cut off in standby, keep each disabled leg's
       stack nodes at their rails, and legs 0 to 3 are drawn wider than binary to keep the
       code step within 5%.
     - pulse, trim and wake benches (``benches/pulse.cir``, ``benches/wake.cir``); own row
       line_history (``benches/history.cir``)
   * - D3
     - Edges were counted at gate_and's output, so a driver that merged two pulses passed.
     - high
     - Edges are counted at the load, about a running mean over 2 Td with 50 mV of hysteresis
       (``pulse_meas::load_edges``, with its own tests).
     - pulse, trim and wake benches; ``tests/meas``
   * - D4
     - The pulse and wake benches ran tt's codes at every corner, above 5 GHz at ff_cold and
       near 2.3 GHz at ss_hot.
     - medium
     - Each corner runs its own nominal codes from ``benches/nominal_codes.tcl``, whose entries
       name the trim run that gave them. The wake bench adds a case at a code of 32 or more.
     - pulse bench (main_corners); wake bench
   * - D5
     - Pending keys cover a row at every corner, so a regression at a met corner could pass.
     - medium
     - While a locked row is pending at one corner, an own row on the same figure holds the
       corners where it is met. ring_predict_met held tt and ff_cold until the loop bank's
       fix met ring_predict at ss_hot too; no locked row is now pending at some corners only.
     - own rows in ``signoff/hazel_pulse.toml`` (none needed at present)
   * - D6
     - The trim bench stopped at a lost pulse before printing search and ring_start.
     - medium
     - The trim and wake benches print every figure that they have. A trimmed pulse without 16
       edges at the load prints no fc, and an unreduced first pulse prints first_edges = 0.
     - trim bench (search, ring_start); wake bench
   * - D7
     - k_ring was printed on a row with wider fingers, and the bench and this table named
       different codes.
     - medium
     - k_ring is calibrated again at tt on the landed line at channel 2's nominal code, on a
       running edge (``tclsh benches/trim.tcl --calibrate`` through the trim bench).
     - trim bench (ring_predict)
   * - D8
     - The cases that start standby at a burst's end could not tell a recharged coupling
       capacitor from a burst that never reached the pad.
     - low
     - Those cases count the burst's edges at the load first and give no deviation without 16.
     - wake bench (wake_hold)
   * - D9
     - CI took 96 minutes and 432 CPU-minutes and ended SIGNOFF FAIL, with three benches past
       their time limits.
     - high
     - Fixed-step windows of one burst at a 5 ps step, also for the wake bench's deviation
       peaks; ring runs at a 10 ps step, the step and taps sweeps at 20 and 10 ps with a tight
       tolerance; KLU in every deck of the macro, whose operating point converges in about 50
       iterations where Sparse took about 1500; the trim bench's ring runs end one period after
       start-up, and the ten periods of the start-up check run at a 100 ps step; channels and
       cases run side by side, at most two ngspice processes a bench; the pad-driver fault aimed
       at main_typ. ``.ci/run`` prints wall and CPU time: 2021 s and 196.9 CPU-minutes on
       8 cores for commit a0bf6b4, SIGNOFF OPEN and PASS. With the history-free row, commit
       2c2b84a took 2785 s and 298 CPU-minutes, over the budget, and ``ci_budget`` stays in
       ``signoff/pending``. A 2-core machine has not been tried.
     - ``.ci/run``'s printed times
   * - P1
     - With windows on (T(2k), T(2k+1)) no window ever has both gates high, because S0
       inverts and T1 is the first tap that rises on a rising PRF edge.
     - high
     - Windows pair (T(2k+1), T(2k+2)), and T0 drives a dummy tap_buf.
     - pulse bench (main_typ, main_corners)
   * - P2
     - ss_hot, first window. EN from P through a NAND and three inverters into 1.3 pF could
       arrive 40 ps after T1's edge, and the first cycle became a runt.
     - medium
     - EN = PU and armed, from prf_in's early ungated copy. The pulse bench prints EN's lead at
       the nominal codes and at code 63.
     - pulse bench (en_lead, an own row of at least 50 ps)
   * - P3
     - Standby at ff, 80 C: seventeen standard 42 um last-stage PMOS would leak about 16 uA.
     - high
     - Every PMOS that is off in standby is high-threshold and sized alike in every copy.
     - standby bench (leakage)
   * - P4
     - ss_hot ring start-up taken to the first RING_CLK rise after a fall reads 9.9 to 10.3 ns.
     - medium
     - Start-up is taken to the first RING_CLK rise after a transition of the loop's return,
       from both PRF levels, and the ring must still run ten periods later.
     - trim bench (ring_start)
   * - P5
     - A fault reruns its row at every corner, and the taps runs alone came to about 195
       CPU-minutes.
     - medium
     - Faults aim at short benches. Each bench's solver and step were checked against a 1 ps
       run at tt: the pulse at KLU and 5 ps (fc -0.015%, swing -0.78%, against Sparse), the
       ring period at KLU and 10 ps (+0.075%, against Sparse at reltol 1e-4), the wake
       deviation at KLU and 5 ps (-0.55%, against KLU, because Sparse lands on another latch
       state there), Td at KLU, reltol 3e-5 and 20 ps (within 0.05%, against Sparse). The
       taps sweep runs at KLU, reltol 1e-5 and 10 ps, tightened from 1e-4, which read the rising
       Td up to 0.17% long against a 1 ps Sparse run; its runs are 13.5 ns long.
     - ``.ci/run``'s printed times
   * - P6
     - RING falls late in a PRF low phase, and the arm latch sets while ring edges are still
       in the line.
     - low
     - The arm latch sets only in a low phase that began after RING fell.
     - wake bench, case with RING falling 1 ns before PRF rises (wake_hold)
   * - V1
     - CI on a machine 1.75 times slower took 77 minutes and 441 CPU-minutes and ended SIGNOFF
       FAIL: trim and wake passed their time limits, with the benches at 60 to 90% of their
       limits where they were measured.
     - high
     - Run lengths cut, rows kept. The trim bench is one process that keeps the macro loaded
       in ngspice servers, runs up to four simulations at once, runs predicted search codes in
       idle slots, reads codes far from both targets at a coarse step, and probes the stretch
       two codes at a time. The step sweep runs one transient per half with PWL codes, so one
       operating point serves 32 codes. The wake and pulse benches run the rest before each
       burst at a coarse step and the burst at the fixed step from the node voltages where the
       rest ended, and the runs at one step share one ngspice process. The taps runs use the
       pulse bench's edges at reltol 1e-4, and the drawn row's own tap matching runs at tt
       only. CI is still over its budget; ``signoff/pending`` (ci_budget) and the README's
       run-time table give the figures.
     - ``.ci/run``'s printed times and the README's run-time table
   * - V2
     - A failed meas keeps its old value, so a crossing after a run's stop read the previous
       code's value.
     - medium
     - The step bench takes T1 and T15 from the raw file in Tcl, inside each code's own
       window, and fails naming the code where a window lacks exactly one crossing. The
       history and taps decks clear each vector before its meas and fail naming the code
       (and tap). The ring runs take their edges from the raw file and fail naming the code
       when the loop gives too few.
     - step, history, taps and trim benches
   * - V3
     - The taps decks ran codes 20 and 26, which no trimmed part runs.
     - medium
     - Codes 7 and 55 at every corner, on the pulse bench's edges. This found the interval
       from T0 to T1 at 9.1% at code 7 (tt), because S1's holders were tied off and T0 rose
       slowly at low codes. S1's holders now take P and S0's base PMOS is 55 um, and the
       worst interval reads 2.4 to 2.7% at the three corners and at most 2.6% over the
       mismatch samples (design failures notes, "Tap matching at the trimmed codes").
     - taps (tap_match, tap_match_mc), taps_row (tap_match_row)
   * - V4
     - The stretch figure was fc at code 63, which gives no main lobe at ff_cold.
     - low
     - The trim bench searches down from code 63 for the highest code with a valid 16-edge
       pulse (the code found passes and the code above it fails) and prints fmax_code, two
       probes at a time where code 63 fails.
     - trim (reach_4g5, printed)
   * - V5
     - Five leaf schematics were written by a Tcl generator, with overlapping labels, and
       code_drv and dl_mux_stage had no wires.
     - medium
     - The generator is gone. Every .sch is drawn with wires and notes on its sizes, and the
       pad-driver fault patches pad_driver.sch. Each cell's netlist had the same ports,
       device lines and internal net names before and after, and DRC and LVS of dl_row still
       pass (911 devices).
     - ``make netlists``; the pad-driver fault's build
   * - V6
     - The burst's envelope and its near spectrum were not printed, so a datasheet could not
       state them.
     - low
     - The pulse bench prints each channel's deepest and shallowest trough, largest and
       smallest peak, baseband lobe and largest sidelobe within 1 GHz of fc, as figures that
       no row judges (``pulse_meas::envelope`` and ``pulse_meas::lobes``, with tests). The
       baseband lobe is searched from 0.4 GHz, above the coupling capacitor's corner, where
       a lobe near 0.17 GHz stood above the main lobe.
     - pulse bench (printed figures)
   * - V7
     - A code trimmed at one supply and temperature misses 4% once either moves, as Td follows
       both.
     - medium
     - Trim each part at its own supply and temperature.
     - README, first paragraph. No CI bench holds a code while these move.
