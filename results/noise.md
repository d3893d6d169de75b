# Dead-time jitter estimate

Written by `make noise` (scripts/noise.tcl), which runs tb/noise.sp on the schematic core with the wire loads of its extraction at each corner. The figures are an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient. The comparator's noise is its first stage's output noise, input-referred by the stage's gain at 1 kHz, with vref held noiseless. The divider's noise is that of vref, and the reset noise is that of the ramp capacitor with the reset switch on. Each is integrated from 1 kHz to 10 GHz, and their root sum of squares over the ramp slope at the crossing (vref over 9 ns) gives the jitter. The noise of the DAC current over the ramp and of the bias sink is not included.

| Corner | Comparator (uV rms) | Divider (uV rms) | Ramp reset (uV rms) | Total (uV rms) | Slope (mV/ns) | Jitter (ps rms) |
|---|---|---|---|---|---|---|
| tt | 235 | 54.3 | 112 | 266 | 33.3 | 7.99 |
| ss_hot | 337 | 59.9 | 130 | 366 | 30 | 12.2 |
| ss_cold | 201 | 45.7 | 96.8 | 228 | 30 | 7.6 |
| ff_cold | 188 | 50.3 | 98.2 | 218 | 36.7 | 5.95 |
