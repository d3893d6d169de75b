# Dead-time jitter estimate

Written by `make noise` (scripts/noise.tcl), which runs tb/noise.sp at each corner with the core's cells from the schematic netlist. The figures are an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

## What was run

The terms are listed below. The two cores of the current runs are the whole dtcore with the wire loads of its extraction, at the trimmed code of the corner, with the ramp released and held halfway to the trip point.

| Term | Run | Band |
|---|---|---|
| Comparator | .noise of the first stage's output against a noiseless vref, input-referred by the stage's gain at 1 kHz, at the trip point | 1 kHz to 10 GHz |
| Divider | .noise of vref | 1 kHz to 10 GHz |
| Ramp reset | kT/C of the ramp node, with C the node's capacitance at 1 MHz in the core | all, fresh at each ramp |
| Ramp current | .noise of the DAC current into the ramp node of the core fed by the bench's cascoded NMOS sink on iref, weighted by the ramp's window | 1 kHz to 10 GHz |
| vbp | .noise of vbp in the same core, weighted by the window, times the DAC unit's relative gain from vbp at 1 kHz | 1 kHz to 10 GHz |
| vbp without the sink | the same in a second core fed by a noiseless current | 1 kHz to 10 GHz |

The ramp integrates the DAC current for the ramp time T, from release to the crossing, so a current spectrum counts with the window's weight |sin(pi f T)/(pi f T)|^2. T is the ramp node's capacitance times the trip level over the DAC current, 7.0 to 8.0 ns, and the ramp table gives beside it the ramp time of the model fitted on the extracted core. A mean current error moves the crossing by T times the relative error, and a voltage error moves it by the error over the slope, the trip level over T. The spectra have 100 points a decade.

Every band starts at 1 kHz. The trim is made once and the ramp then runs afresh at each PWM edge, so noise slower than about a millisecond moves the dead time over the life of a trim rather than from one edge to the next, and it is counted with the drift after the trim (Outcal datasheet, section 8.3, Drift after the trim). The last column of the jitter table gives the total with every band starting at 1 Hz instead. The terms are taken as uncorrelated and added in root sum of squares. The DAC units column is what remains of the ramp current after vbp's share, so it also holds the small share of vbc. The mirror and filter column is vbp's share in the core without the sink, and the bias sink column is what the sink adds to it.

The kit's rppd resistors (r3_cmc) and MOS (PSP 103) make noise in .noise. The divider, which is rppd alone, gives the kT/C of the capacitance on vref, which a third ramp cell measures. The DAC current's density falls more than twenty times from 1 kHz to 10 MHz, as flicker noise gives way to thermal noise.

## Left out

The noise of the edge logic, the start path, the output channels and the clock is not included, nor noise on the supplies, which are ideal. .noise holds one operating point, so the switching of the reset and of the DAC current is not modelled, and the comparator is taken at its trip point with the ramp held rather than while the ramp moves through it. The mirror that biases the comparator takes an ideal reference, so the sink's noise reaches the estimate through the DAC current only. The comparator and divider runs hold the bare cells, without the wire loads.

## Results

The ramp at each corner is listed below.

| Corner | Code | DAC current (uA) | Ramp capacitance (fF) | Ramp time (ns) | Ramp time, model (ns) | Slope (mV/ns) | Unit gain from vbp (1/V) |
|---|---|---|---|---|---|---|---|
| tt | 15 | 15 | 388 | 7.77 | 7.93 | 38.6 | 9.07 |
| ss_hot | 21 | 15.7 | 419 | 7.24 | 7.29 | 37.5 | 7.86 |
| ss_cold | 22 | 15.9 | 412 | 7.02 | 7.14 | 38.6 | 11 |
| ff_cold | 10 | 14.7 | 358 | 8.03 | 8.28 | 41.1 | 9.85 |

The noise of each term is listed below, in uV rms at the comparator's input and in ppm rms of the DAC current after the window. The densities are those of the DAC current.

| Corner | Comparator (uV) | Divider (uV) | Divider, kT/C (uV) | Ramp reset (uV) | vbp (uV) | Ramp current (ppm) | Density at 1 kHz (pA/rtHz) | Density at 10 MHz (pA/rtHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 234 | 54.3 | 54.5 | 103 | 37.2 | 1070 | 27.7 | 1.76 |
| ss_hot | 319 | 59.8 | 59.9 | 115 | 41.2 | 1188 | 29.6 | 1.93 |
| ss_cold | 196 | 45.7 | 45.8 | 88.4 | 31.6 | 1056 | 34.4 | 1.74 |
| ff_cold | 190 | 50.4 | 50.6 | 94.8 | 34 | 970 | 24.7 | 1.61 |

The jitter of each term and the total are listed below, in ps rms. The ramp current column is the root sum of squares of the DAC units, mirror and filter, and bias sink columns.

| Corner | Comparator | Divider | Ramp reset | DAC units | Mirror and filter | Bias sink | Ramp current | Total | Total from 1 Hz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.05 | 1.41 | 2.67 | 8.04 | 2.02 | 0.707 | 8.32 | 10.7 | 11 |
| ss_hot | 8.52 | 1.6 | 3.06 | 8.38 | 1.84 | 0.658 | 8.6 | 12.6 | 13 |
| ss_cold | 5.06 | 1.18 | 2.29 | 7.12 | 1.89 | 0.774 | 7.41 | 9.34 | 9.62 |
| ff_cold | 4.62 | 1.23 | 2.31 | 7.49 | 2.05 | 0.657 | 7.79 | 9.43 | 9.65 |
