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

Every figure below comes from a simulation of the schematics (transistors, estimated wire loads, no extracted layout). The table is introduced by the run that made it: `signoff run signoff/outcal.toml` of this revision, whose per-corner figures are in `build/signoff/outcal/spec/table.md` after the run.

RESULTS_TABLE

The CPU time of each bench at the typical corner, one ngspice thread, is listed below (`tclsh scripts/sim.tcl tb/BENCH.sp tt`, user time).

CPU_TABLE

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
