# Pulse measurements

`pulse_meas.tcl` reduces one burst of the pulse generator, taken from an ngspice transient, to the figures that signoff compares with its limits: the -10 dB band of the spectrum, the smallest RF swing, the edge count of a digital node and the supply energy. It is plain Tcl 8.6 and can be run from the command line or sourced by a bench.

## Simulation setup

The benches run a fixed-step transient (`tran 1p T 0 1p`) and save only the nodes they measure. The raw file can be written with `write` in a `.control` block or with `ngspice -b -r FILE`. Both the binary and the ASCII raw formats are read, for real transient data only.

Even with a 1 ps maximum step, ngspice adds shorter steps at breakpoints, so the window is resampled onto a uniform 1 ps grid by linear interpolation before the spectrum and swing are taken. A window that contains a step longer than 1.5 ps is rejected, because it means the transient was not run with a 1 ps step.

## Command line

```
tclsh meas/pulse_meas.tcl COMMAND ARGUMENTS
```

| Command | Arguments | Prints |
| --- | --- | --- |
| `spectrum` | `RAW NODE T0 T1` and optionally `-rest FRACTION`, `-step STEP` | `fc_ghz`, `bw10_mhz`, `fm_ghz`, `fl_ghz`, `fh_ghz` |
| `swing` | `RAW NODE T0 T1` and optionally `-step STEP` | `swing_mv`, `cycles` |
| `edges` | `RAW NODE T0 T1 VDD` | `edges`, `rising`, `falling` |
| `load-edges` | `RAW NODE T0 T1 PERIOD HYSTERESIS` | `edges`, `rising`, `falling` |
| `envelope` | `RAW NODE T0 T1 PERIOD HYSTERESIS` | `trough_deep_mv`, `trough_shallow_mv`, `peak_large_mv`, `peak_small_mv` |
| `lobes` | `RAW NODE T0 T1` and optionally `-rest FRACTION`, `-step STEP`, `-span SPAN` | `baseband_lobe_db`, `baseband_lobe_ghz`, `sidelobe_db`, `sidelobe_ghz` |
| `energy` | `RAW NODE T0 T1 VDD SIGN` | `energy_pj` |
| `header` | `RAW` | plot name, format, point count and variable names |

Times and voltages accept SPICE suffixes (`2n`, `100p`, `1.8`). A node is named as in the raw file (`v(out)`, `i(vdd)`) or as ngspice names it with `-r` (`out`, `vdd#branch`). `SIGN` is `+1` or `-1` and is the sign that turns the saved current into the current drawn from the supply. For a voltage source `vdd` this is `-1`, because ngspice counts current into the positive terminal.

Every result is printed as `key = value`, one per line. The exit code is 0 on success, 1 when the file or the measurement fails (the message goes to standard error and no result is printed), and 2 for a usage error.

## Spectrum

The window `[T0, T1]` must hold the whole burst with rest on both sides. We take the baseline as the mean of the first and last 100 ps of the window, and the burst is at rest when no sample in those 100 ps ends deviates from the baseline by more than 2% of the window's peak-to-peak value. A step of that size left at the window end is about 50 dB below the peak of the main lobe of a 2 ns, 600 mV burst, which is small against the 10 dB criterion. `-rest` changes the fraction.

After the baseline is removed, the DTFT magnitude is evaluated with the Goertzel recurrence on these grids:

| Grid | Range | Step |
| --- | --- | --- |
| Coarse | 1 GHz to 12 GHz | 10 MHz |
| Peak refinement | fM ± 10 MHz, not below 2 GHz | 1 MHz |
| Crossing refinement | the 10 MHz interval that holds each crossing | 1 MHz |

The figures follow the FCC definitions:

| Figure | Definition |
| --- | --- |
| fM | highest point at or above 2 GHz |
| fL, fH | first points 10 dB below the peak, walking down and up from fM, interpolated in dB between 1 MHz points |
| fc | (fH + fL) / 2 |
| BW10 | fH - fL |

fM is searched above 2 GHz only because the AC-coupled unipolar burst also has a baseband lobe near 150 MHz, which can stand 3 dB above the main lobe.

The measurement fails, rather than returning a figure, in these cases:

- a -10 dB point lies below 1 GHz or above 12 GHz,
- a point between 1 GHz and fL is at or above the peak, which means the main lobe is below 2 GHz and fM is only a sidelobe,
- the burst is not at rest at either end of the window, or the window is flat.

Note that a gated tone of a few nanoseconds has its centre pulled down slightly by the image at negative frequency. For a 2 ns rectangular-gated tone at 3.5 GHz, fc reads 3.494 GHz.

## Swing

The mid level is halfway between the maximum and minimum in the window. A crossing of the mid level counts only once the signal has gone on by 10% of the peak-to-peak value, so ringing at rest near the mid level is ignored. The crossing is placed at the first sample past the mid level. Two consecutive half-cycles make one RF cycle, and the first cycle reaches back to the window start. The swing is the smallest peak-to-peak value among the cycles, with the first and last cycles of the burst excepted. At least 3 cycles are needed.

## Edges

Edges are counted with hysteresis at 30% and 70% of VDD, in both directions. The first level reached in the window sets the initial state and is not an edge. A glitch that stays between the thresholds is not counted.

## Energy

The energy is VDD times the integral of the supply current over the window, with the trapezoidal rule on the simulator's own time points. A result that is negative by more than solver noise is an error, since it nearly always means the wrong `SIGN`.

## Raw file checks

The reader fails with a message naming the file in these cases:

- the file is missing or empty,
- a header line cannot be parsed, or `Flags`, `No. Variables`, `No. Points` or the variable list is missing or wrong,
- the flags are anything other than `real` (complex data and multi-dimensional plots are not read),
- the header ends before `Binary:` or `Values:`,
- there are fewer than Points x Variables values, or an ASCII point index or value is garbled,
- a value is not a finite number.

When a file holds several plots, the first one whose first variable is `time` is used.

## Use from a bench

```tcl
lappend auto_path [file join $root meas]
package require pulse_meas

set raw [pulse_meas::read_raw $rawFile]
set result [pulse_meas::spectrum $raw v(out) 2e-9 8e-9]
puts [dict get $result fc_ghz]
```

The procedures `spectrum`, `swing`, `edges`, `load_edges`, `envelope`, `lobes` and `energy` return dictionaries with the keys printed by the command line (unrounded), and raise an error with the code `PULSE_MEAS` when a measurement fails.

## Tests

`tclsh tests/meas/run.tcl` runs the decks in `tests/cases/meas/` with `ngspice -b` into a scratch folder and checks the results against tones and waveforms whose answers are known. The -10 dB width of a rectangular-gated tone of length T is 1.476 / T, so a 2 ns burst has a BW10 of 738 MHz. The spectrum cases allow 1% on fc and 10% on BW10. The lobe cases sum Hann-windowed tones on multiples of 400 MHz under one 5 ns window, so that at each tone the others fall in a null, and a tone at half (0.4 times) the main tone's amplitude must read -6.02 (-7.96) dB within 0.3 dB, with the larger lobe on either side. The envelope cases are triangle bursts with known troughs and peaks, in both orders.

## Edges at the load

Edges are counted on the load itself, so a cycle that the pad loses is a lost edge. Each sample is compared with the mean of one RF period (PERIOD, which is 2 Td) centred on it, and an edge is counted each time the difference passes through the hysteresis band (50 mV in the benches) from one side to the other. The first excursion only sets the state, because the centred mean moves ahead of the first edge by half a period. The waveform is interpolated onto a grid of PERIOD/200, so this count needs no fixed step.

## Envelope at the load

The envelope takes the burst's half-cycles from the edges that `load-edges` counts: each one runs from a counted edge to the next, and the last one to the window end. A half-cycle that starts on a falling edge (the load's slope across the edge, over a tenth of PERIOD, is negative) holds a trough, its lowest point, and the others hold a peak, their highest point. Rest before the burst and the first excursion, which only sets the count's state, give neither. Every level is taken against the rest level, the mean of the window's first 100 ps.

| Figure | Definition |
| --- | --- |
| `trough_deep_mv` | lowest trough |
| `trough_shallow_mv` | highest trough |
| `peak_large_mv` | highest peak, normally the overshoot that ends the burst |
| `peak_small_mv` | lowest peak |

The measurement fails when fewer than two edges are counted, when troughs and peaks do not alternate, or when the window holds no trough or no peak.

## Lobes

The lobes are taken from the same burst, window and rest check as the spectrum. The DTFT is evaluated on a 10 MHz grid from 10 MHz to SPAN above fc (1 GHz by default), and a lobe is a local maximum of that grid, refined to 1 MHz. Both levels are in dB against the main lobe's peak (fM).

| Figure | Definition |
| --- | --- |
| `baseband_lobe_db`, `baseband_lobe_ghz` | the highest lobe below fc - SPAN |
| `sidelobe_db`, `sidelobe_ghz` | the highest lobe within SPAN of fc and outside [fL, fH] |

The two ranges do not overlap, so a near sidelobe is never read as the baseband lobe. On our bursts the highest lobe below the band is the slow swing of the coupling capacitor, near 0.2 GHz and a few dB above the main lobe. It depends on the window length, because its period is close to the window's. The measurement fails wherever the spectrum does, and when either range holds no local maximum.

## Coarser steps

A bench may run its fixed-step transient at a step coarser than 1 ps where it has shown that the figures agree with a 1 ps run, within 0.1% in fc and 1% in swing. `-step` then sets the resampling grid and the largest step allowed in the window (1.5 times the step). Steps outside 0.5 ps to 10 ps are refused.
