# hazel-pulse

hazel-pulse is an all-digital IR-UWB pulse generator, built as a hard macro for SKY130 with 1.8 V devices only, for a body-area sensor radio. Each rising edge of the pulse-repetition clock PRF runs down a 17-stage delay line, and a balanced XOR tree turns 16 tap edges into a burst of 8 cycles at fc = 1/(2 Td). A self-referencing AND gate passes the burst of the rising edge only, and a push-pull pad driver sends it through 10 pF into 50 ohms. There is no oscillator and no bias current. The 6-bit delay code is trimmed in production in ring mode, where the line closes into a ring whose frequency is fc/17 and a search FSM in SystemVerilog counts its edges against the tester's reference.

```
PRF --[prf_in]--+--> S0 --T0--> S1 --T1--> ... S15 --T15--> S16 --T16--+
                |    ^  (PRF bank / loop bank)                         |
                |    +----------------------- RING --------------------+
                |         T0..T15                     T16 --[ring_buf]--> RING_CLK
                |            |                                  |
                |    [combiner: 15 x xor2, 4 levels]     [trim_search.sv]
                |            |                           counter, SAR FSM
                +--[gate_and: arm latch, AND]--[pad_driver]--> OUT --||10 pF-- 50 ohm
                         STBY, RING            CODE[5:0] --> every stage's legs
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads; nothing is drawn yet), at tt (1.8 V, 27 C) unless a corner is named. The run that made each figure is named beside it. Rows that are not met yet are listed in `signoff/pending`, which CI prints.

The figures come from `signoff run signoff/hazel_pulse.toml` of 2026-12-22 on this commit's cells (nominal codes 19 and 25), and from the trim bench run alone at tt (`signoff sim signoff/hazel_pulse.toml trim --corner tt`, codes found by the search). All are from the schematic. Rows that miss are marked, and stay in `signoff/pending`.

| Figure | Value | Corner | Limit | Met |
|---|---|---|---|---|
| Centre frequency, channel 1 (code 19) | 3.548 GHz (+1.4%) | tt | within 4% of 3.5 GHz | figure yes, row open |
| Edges per rising PRF edge, channel 1 | 12 | tt | 16 | no |
| Edges from the falling PRF edge | 0 | tt | 0 | yes |
| Centre frequency, channel 2 (code 25) | no burst | tt | within 4% of 4.0 GHz | no |
| 10 dB bandwidth, channel 1 | 689 MHz | tt | at least 500 MHz | yes |
| Swing at the load, channel 1 | 872 mV peak to peak | tt | at least 400 mV at ss_hot | not measured at ss_hot |
| Supply energy per PRF period, channel 1 | 57.6 pJ | tt | at most 150 pJ | channel 2 missing |
| Td(0), Td(32), Td(63) | 264.2, 105.1, 66.1 ps | tt | | |
| Td(0)/Td(63) | 4.00 (3.86 at ff_cold) | tt | | |
| Largest code step | 4.35% (4.72% at ss_hot, 4.03% at ff_cold) | all | at most 5% | yes |
| Tap interval mismatch | 18.2% (21.1% at ss_hot) | tt | at most 5% | no |
| Standby current | 15.0 uA | ff_cold at 80 C | at most 5 uA | no |
| Taps at rest with PRF held (own row) | 0.00004% from a rail | tt | at most 5% | yes |
| Search logic bench and reset test | 0 failures, 0 unknown outputs | RTL | 0 | yes |
| Trim, channel 1 | code 18, fc 3.468 GHz (-0.9%) | tt | within 4% | channel 2 open |
| Ring start-up (PRF low, high) | 5.4, 8.1 ns | tt | at most 10 ns | channel 2 open |
| Devices | 1200 (delay line 686, combiner 450) | | | |

The combiner is the open problem of this cut. Its xor2 passes no pulse narrower than about 110 ps at tt, so channel 2 (Td near 125 ps), code 32 (which sets the ring constant k_ring) and the 4.5 GHz stretch give no burst, and channel 1 loses 4 of its 16 edges. The wake rows, which take a settled 16-edge burst as their reference, wait on the same cell.

## Use

The project needs the machine's EDA tools (xschem, ngspice, Icarus Verilog, tclsh) with the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list. gnuplot is needed for the plots of `make typ`; CI installs it with apt where it is missing.

One pulse at typical, with its figures and a PNG of the pulse and its spectrum in `build/typ/ch2/`:

    make typ CH=2

The tests (the measurement's own tests, the search-logic bench, and `signoff run` on `signoff/hazel_pulse.toml`):

    make test

Other targets: `make corners` (the pulse bench at every corner), `make trim CORNER=tt|ss_hot|ff_cold`, `make netlists`, `make signoff`. `make model` and `make datasheet` are not built yet and say so.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells; `cells.tcl` writes `xor2.sch` and `ring_buf.sch` |
| `spice/` | delay_line, combiner and the macro `hazel_pulse` |
| `rtl/`, `tb/` | `trim_search.sv` and its Icarus benches |
| `benches/` | ngspice decks and their post-processing |
| `meas/` | the spectral and pulse measurement, with `tests/meas` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures |
