# Outcal

Outcal is a self-calibrating dead-time generator and 1.2 V to 3.3 V gate pre-driver for one half-bridge leg on IHP SG13G2. At start-up a successive-approximation search trims the current of a ramp delay cell until the ramp delay equals the 10 ns high time of a 50 MHz clock. After the trim the same ramp runs once per PWM edge, so both edges of the PWM carry the trimmed dead time. Each output is a level shifter, an sg13_hv set-reset latch and a tapered sg13_hv driver into 5 pF.

## 1 Block diagram

The dead-time core (mirror, DAC, ramp and comparator) is one cell, `dtcore`, and is the part that will be drawn and extracted.

```
 iref ─► MIRROR ─vbp─► DAC (32 base + 5-bit code, unit cells) ─► ramp (cap_cmim, reset switch)
                                                                     │
                         vdd ─► rppd divider ─ vref ───────────► COMPARATOR ─ trip
                                                                     │
 clk ──┬─────────────────────► START MUX ◄── (pwm xor q) and ready   │
       │                          │ start      ▲ timed after start   ▼
       └─► DECISION FLIP-FLOP ◄── trip         falls, cleared by trip
           (falling clk)  │ dec            EDGE GATING (q flip-flop on trip)
 rst ──► CALIBRATION SAR (d_cosim) ─ code[4:0], cal ─buf─►  │ hs_in        │ ls_in
                                                    LEVEL SHIFTER     LEVEL SHIFTER
                                                    HV LATCH ◄clear─ HV LATCH ◄── UVLO (vdd good)
                                                    HV DRIVER         HV DRIVER
                                                       │ hs (5 pF)       │ ls (5 pF)
```

The ports of the top level `outcal` are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | core supply, 1.08 to 1.32 V |
| vddh | supply | driver supply, 3.0 to 3.6 V |
| iref | input | 10 uA bias current drawn from the pin |
| clk | input | 50 MHz, 50 % trim clock |
| rst | input | reset, asserted high, holds the outputs off and starts a trim when released |
| pwm | input | PWM command, high asks for the high side |
| hs, ls | output | high-side and low-side gate drive, 0 to vddh |
| done | output | trim finished |

## 2 Results

Every figure below comes from a simulation of the schematics (transistors, estimated wire loads, no extracted layout). The figures in the table below were made by `signoff run signoff/outcal.toml` on this revision (its report is `build/signoff/outcal/report.json` after the run). The corners are tt (1.2 V, 27 C, 3.3 V driver), ss_hot (1.08 V, 125 C, 3.0 V), ss_cold (1.08 V, -40 C, 3.0 V) and ff_cold (1.32 V, -40 C, 3.6 V), with the kit's worst and best passives at the slow and fast corners.

| Row | Condition | Figure | Limit | Source |
|---|---|---|---|---|
| Trims and switches (`main_tt`) | tt | 1 | 1 | schematic |
| Trims and switches (`main_corners`) | tt, ss_hot, ss_cold, ff_cold | 1 at all four | 1 | schematic |
| Dead time at PWM rise | four corners | 10.12 to 10.24 ns | 8.5 to 11.5 ns | schematic |
| Dead time at PWM fall | four corners | 10.14 to 10.27 ns | 8.5 to 11.5 ns | schematic |
| Dead time at PWM rise, mismatch | ss_cold, 30 draws | 10.20 to 10.40 ns | 8.0 to 12.0 ns | schematic |
| Dead time at PWM fall, mismatch | ss_cold, 30 draws | 10.24 to 10.43 ns | 8.0 to 12.0 ns | schematic |
| Shifters flip, mismatch | ss_cold, 30 draws | 1 in every draw | 1 | schematic |
| Output overlap, mismatch | ss_cold, 30 draws | below 10 nV | 1.5 V at most | schematic |
| Trim cycles | four corners | 8 | 64 at most | schematic |
| Turn-off delay | ss_hot, ss_cold | 2.37 to 3.13 ns | 4 ns at most | schematic |
| Output edge, 10 to 90 % | ss_hot | 1.48 ns | 2 ns at most | schematic |
| Core current while trimming | tt | 111.3 uA | 200 uA at most | schematic |
| Trimmed code | tt, ss_hot, ss_cold, ff_cold | 18, 20, 20, 16 | | schematic |
| Dead time, stretch | four corners | 10.12 to 10.27 ns | 9.2 to 10.8 ns | schematic |
| Driver supply 2.7 V, stretch | four corners at 2.7 V | works | | schematic |
| Code for 10 ns ramp delay (`core`) | four corners | 14.9 to 16.0 | 2 to 29 | schematic |
| Ramp delay monotonic in code (`core`) | four corners | yes | | schematic |
| Turn-on minus turn-off delay (`chain`) | four corners | -0.035 to 0.066 ns | -0.4 to 0.4 ns | schematic |
| Shifter flips at 3.6 V (`chain`) | ss_cold, vddh 3.6 V | yes | | schematic |
| Outputs low during supply ramp (`startup`) | four corners | yes | | schematic |
| Requests settle after PWM pulses (`edge`) | four corners | yes | | schematic, stand-in core |
| Start delay, clock against PWM (`edge`) | four corners | 0.010 to 0.045 ns | -0.2 to 0.2 ns | schematic, stand-in core |
| Model agreement | | not built yet | 0.3 ns | model |
| Trim yield, 2000 draws | | not built yet | 99 % | model |
| Logic bench and OpenROAD flow | | not built yet | | |

The dead-time core is not drawn yet, so no figure comes from an extracted layout. The `edge` rows drive the edge logic from a behavioural stand-in for the core. What is not built or not met stands in `signoff/pending`.

The CPU time of each testbench at the typical corner, one ngspice thread, is listed below. Each was measured as the user time of `tclsh scripts/sim.tcl tb/BENCH.sp tt` on this revision, with the benches run side by side on an 8-core machine.

| Testbench | What it runs | CPU time |
|---|---|---|
| `whole` | reset, trim, one PWM rise and fall, 0.6 us | 140 s |
| `edge` | edge logic, trim phase and PWM pulse sweep | 114 s |
| `core` | ramp delay at all 32 codes | 82 s |
| `startup` | supply ramp and dip with the driver supply up | 11 s |
| `chain` | each output channel alone | 4.5 s |
| `sar` | trim search through d_cosim with a stand-in decision | 2.8 s |

## 3 Use

Two commands set up and run a fresh machine of this project's kind (Debian with the chip tools, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command):

```
make sim CORNER=tt     # the whole circuit: reset, trim, one PWM period
make test              # tests of the measurements, the runner and the netlists
```

`make sim CORNER=ss VDD=1.08 TEMP=-40` runs the same bench at another process corner, supply and temperature. `CORNER` is a process of the kit (tt, ss, ff, sf, fs) or a corner of the specification (tt, ss_hot, ss_cold, ff_cold), and `VDDH` sets the driver supply. A corner, supply or temperature outside the kit and the specification stops with a message. `BENCH=core`, `chain`, `edge` or `startup` runs a block bench instead. `.ci/run` installs the Debian packages that the build uses, builds the netlists and the Verilator model from source, runs `make test` and then `signoff run` on each configuration in `signoff/`.

The targets `make mc`, `layout`, `lvs`, `pex`, `model` and `sweep` are not built yet and fail with a message that says so.

## 4 Sign-off

The project needs the machine's `signoff` command, which judges every row of the specification from the project's benches (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items that stand in `signoff/pending`, the one list of what is not met or not built yet, which CI prints.

## 5 Files

The sources are arranged as listed below.

| Path | Contents |
|---|---|
| `design/*.sch`, `*.sym` | xschem leaf cells, the size of each device with its reason beside it |
| `design/dt_edge.spice`, `outcal.spice` | hand-written edge logic and top level |
| `rtl/` | SystemVerilog calibration search and its d_cosim wrapper |
| `tb/` | ngspice testbenches and the shared measurement include `measure.inc` |
| `tests/` | tests of the measurements, runner and netlists, cases in `tests/cases/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | design review table and notes on design failures |
