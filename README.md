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

RESULTS_TABLE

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
