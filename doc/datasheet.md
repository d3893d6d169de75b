# Outcal datasheet

Self-calibrating dead-time generator and 1.2 V to 3.3 V gate pre-driver for one half-bridge leg, IHP SG13G2.

## 1 Description

Outcal turns one PWM command into two gate drives, `hs` and `ls`, with a dead time of 10 ns at both PWM edges. A single ramp delay cell sets the dead time. At start-up a successive-approximation search trims the ramp current until the ramp delay equals the 10 ns high time of a 50 MHz clock. The same ramp then runs once per PWM edge, so both edges carry the trimmed delay, and the terms that the trim cannot see are kept small by symmetric turn-on and turn-off paths. Each output is a cross-coupled level shifter, an sg13_hv set-reset latch and a tapered sg13_hv driver sized for 5 pF. A detector in the driver domain holds both outputs low while the core supply is below about 0.9 V.

The dead-time core (bias mirror, 5-bit current DAC, ramp capacitor with its reset switch and reference divider, comparator) is drawn, checked and extracted. Every figure in this datasheet says whether it comes from the extracted core with the other cells as schematics, from schematics alone, or from the real-number model.

## 2 Block diagram

```
 ┌─ dtcore, drawn and extracted ─────────────────────────────────────────────┐
 │ iref ─► MIRROR ─vbp─► DAC (32 base + 5-bit code, unit cells) ─► ramp (cap_cmim, reset switch)
 │           vbc rail (rppd divider, MIM over the array)                    │   │
 │                        vdd ─► rppd divider ─ vref ───────────► COMPARATOR ─ trip
 └───────────────────────────────────────────────────────────────────────────┘
 clk ──┬─────────────────────► START MUX ◄── (pwm xor q) and ready   │
       │                          │ start      ▲ timed after start   ▼
       ├─► DECISION FLIP-FLOP ◄── trip         falls, cleared by trip
       │   (falling clk)  │ dec            1.48 ns GATING (q flip-flop on trip)
       └─► dt_sarclk (inverter, six delay cells)
           │              ▼                             │ hs_in        │ ls_in
 rst ──► CALIBRATION SAR ─ code[4:0], cal ─buf─►  LEVEL SHIFTER     LEVEL SHIFTER
                                                    HV LATCH ◄clear─ HV LATCH ◄── UVLO (vdd good)
                                                    HV DRIVER         HV DRIVER
                                                       │ hs (5 pF)       │ ls (5 pF)
```

The ramp current is (32 + code) units of about 0.5 uA. The comparator trips when the ramp crosses vref, a quarter of vdd. The search is clocked by the falling clock edge delayed by 1.4 to 3.4 ns, so each trial code reaches the DAC while the ramp is held in reset.

## 3 Pins

The pins of the top level `outcal` are listed below.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | core | core supply, 1.08 to 1.32 V |
| vddh | supply | driver | driver supply, 3.0 to 3.6 V |
| vss | supply | both | ground |
| iref | input | core | 10 uA bias current drawn from the pin |
| clk | input | core | 50 MHz, 50 % trim clock |
| rst | input | core | reset, high active, holds both outputs low and starts a trim when released |
| pwm | input | core | PWM command, high asks for the high side |
| hs | output | driver | high-side gate drive, 0 to vddh |
| ls | output | driver | low-side gate drive, 0 to vddh |
| done | output | core | trim finished |

## 4 Operating conditions

The IP is specified over the conditions below. The four sign-off corners combine them as tt (1.2 V, 27 C, 3.3 V driver), ss_hot (1.08 V, 125 C, 3.0 V), ss_cold (1.08 V, -40 C, 3.0 V) and ff_cold (1.32 V, -40 C, 3.6 V), with the kit's worst passives at the slow corners and its best at the fast one.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Core supply vdd | 1.08 | 1.20 | 1.32 | V |
| Driver supply vddh | 3.0 | 3.3 | 3.6 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Bias current iref (trim range checked at 8 and 12 uA) | 8 | 10 | 12 | uA |
| Trim clock frequency | | 50 | | MHz |
| Trim clock high time (sets the dead time) | | 10 | | ns |
| Load on each output | | 5 | | pF |
| PWM frequency in the testbenches | | 2 | | MHz |

## 5 Electrical characteristics

The table below gives every figure with its condition, limit and value, and the run that made it. The sources are:

- **CI**: `signoff run signoff/outcal.toml` in the CI run of this revision, on the extracted core with the other cells as schematics (`build/signoff/outcal/spec/values.csv`).
- **core**: `signoff run signoff/dtcore.toml` in the same CI run, the extracted core alone.
- **model**: the real-number model `model/dt_model.sv` with `rtl/cal_sar.sv`, from `make model` (`results/model.md`) and `make sweep` (`results/sweep.md`), with parameters fitted from block runs on the extracted core.
- **check**: `make sweep`, transistor check of the supply drift (`results/drift_check.md`), extracted core.

### 5.1 Dead time

The dead time after the trim, its spread and the model's agreement are listed below.

| Figure | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Dead time at PWM rise | four corners, after trim | 8.5 to 11.5 ns | 10.18 to 10.29 ns | CI, `whole` |
| Dead time at PWM fall | four corners, after trim | 8.5 to 11.5 ns | 10.19 to 10.32 ns | CI, `whole` |
| Dead time at PWM rise and fall, stretch | four corners | 9.2 to 10.8 ns | met | CI, `whole` |
| Dead time at PWM rise, mismatch | ss_cold, 30 draws | 8.0 to 12.0 ns | 10.20 to 10.40 ns | CI, `whole` |
| Dead time at PWM fall, mismatch | ss_cold, 30 draws | 8.0 to 12.0 ns | 10.24 to 10.48 ns | CI, `whole` |
| Highest level both outputs hold at once, mismatch | ss_cold, 30 draws | 1.5 V max | below 8 nV | CI, `whole` |
| Both shifters flip on every edge, mismatch | ss_cold, 30 draws | every draw | every draw | CI, `whole` |
| Trim yield, dead time 8 to 12 ns and no overlap | four corners, 2000 draws each | 99 % min | 100 % at every corner | model, `make model` and CI `model` |
| Dead-time sigma over 2000 draws | four corners | | 0.054 to 0.062 ns | model, `make model` |
| Trimmed dead time, model against transistors, worse edge | four corners | 0.3 ns max | 0.024 to 0.041 ns | CI, `model` |
| Dead time with a 48 % and 52 % clock | four corners | | 9.67 to 9.93 ns and 10.59 to 10.67 ns | model, `make sweep` |

### 5.2 Trim

The figures of the trim search and its range are listed below.

| Figure | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Clock cycles from reset release to done | four corners | 64 max | 8 at every corner | CI, `whole` |
| Trimmed code | tt, ss_hot, ss_cold, ff_cold | | 11, 13, 13, 10 | CI, `whole`; the model gives the same codes |
| Trimmed code, reference 8 uA and 12 uA | four corners | 2 to 29 | 21 to 25 and 3 to 5 | CI, `trim` |
| Trim cycles, reference 8 uA and 12 uA | four corners | 64 max | 8 | CI, `trim` |
| Code for a 10 ns ramp delay | four corners | 2 to 29 | 9.25 to 9.78 | CI, `core` |
| Ramp delay falls at every code step | four corners | every step | every step | CI, `core`; core |
| Core supply current while trimming | tt | 200 uA max | 123.7 uA | CI, `whole` |
| Search clock margin over dec | four corners | 1.2 ns min | 1.28 to 2.97 ns | CI, `sarclk`, schematic |

### 5.3 Output channels

The delays, edges and levels of the two output channels are listed below.

| Figure | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Turn-off delay, PWM to output 50 %, worse channel | ss_hot, ss_cold | 4.0 ns max | 2.42 to 3.18 ns | CI, `whole` |
| Output edge 10 to 90 % into 5 pF, worst edge | ss_hot | 2.0 ns max | 1.48 ns | CI, `whole` |
| Turn-on minus turn-off delay of one channel | four corners | -0.4 to 0.4 ns | -0.023 to 0.067 ns | CI, `chain`, schematic |
| Lowest level of a shifter node | four corners | -0.3 V min | -0.26 to -0.09 V | CI, `chain`, schematic |
| Shifter flips at 1.08 V core, 3.6 V driver, -40 C | ss_cold, vddh 3.6 V | flips | flips | CI, `chain`, schematic |
| Outputs below 0.3 V through supply ramp and dip | four corners | | yes | CI, `startup`, schematic |
| Whole circuit works with a 2.7 V driver, stretch | four corners at 2.7 V | | works | CI, `whole` |

### 5.4 Edge logic

The start, ready and gating figures of the edge logic are listed below.

| Figure | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Requests settle after PWM pulses of 8 to 16 ns | four corners | | yes | CI, `edge` |
| Requests never high together | four corners | never | never | CI, `edge` |
| Start delay, clock against PWM | four corners | -0.2 to 0.2 ns | 0.013 to 0.040 ns | CI, `edge` |
| Ready after the ramp reset | four corners | 0.5 ns min | 2.92 to 5.11 ns | CI, `edge` |
| q delay minus decision capture | four corners | -0.2 to 0.2 ns | 0.053 to 0.133 ns | CI, `edge` |

### 5.5 Calibration logic

The figures of the logic testbenches and the OpenROAD flow of `cal_sar` are listed below.

| Figure | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Failed checks of the logic testbenches | four model corners | 0 | 0 | CI, `logic` (Icarus) |
| Routing, antenna and KLayout DRC violations | kit's OpenROAD flow | 0 | 0 | CI, `flow` |
| Worst setup slack, slow and fast corners, 5 % derate | 50 MHz | 0 ns min | 0.17 | CI, `flow` |
| Worst hold slack, slow and fast corners, 5 % derate | 50 MHz | 0 ns min | 0.13 | CI, `flow` |

## 6 Trim sequence

Reset holds `cal` high and both outputs low. The search starts on the second delayed falling clock edge after `rst` falls and tries one bit a clock cycle, MSB first. Each trial code is applied while the clock is low and the ramp is held in reset. The ramp starts at the next rising clock edge, and the decision flip-flop takes `trip` at the falling edge. A high decision means that the ramp crossed vref within the high time, so the trial bit is cleared. After five trials the code is frozen, `done` rises and `cal` falls. The whole trim takes 8 clock cycles from the release of reset at every corner.

```
clk      _|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__
rst      ‾‾‾‾‾‾‾\_______________________________________________
code     00000000000000000|10000|x1000|xx100|xxx10|xxxx1|xxxxx...
ramp        (held)          /|      /|      /|      /|      /|
dec                        trial 16  8       4       2       1
done     ______________________________________________/‾‾‾‾‾‾‾‾
```

The trimmed code follows the ramp current and capacitance of the part. It is 11 at tt, 13 at both slow corners and 10 at ff_cold, and it stays between 3 and 25 when the bias current is 20 % off.

## 7 Timing at a PWM edge

A PWM edge turns the outgoing side off at once through the gating, starts the ramp, and turns the incoming side on when the comparator trips. The ramp then resets because pwm equals q again. A PWM pulse shorter than the dead time never turns the incoming side on, and an edge that arrives while the ramp is still resetting waits for the `ready` timer and then gets a whole dead time.

```
pwm      ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
start    ________/‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾‾\__________
ls       ‾‾‾‾‾‾‾‾‾\____________________________________________/‾‾‾‾
hs       _____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________
                  |<- dead ->|                   |<- dead ->|
```

The output waveforms at both edges at tt are shown below (`make plots`, from `tclsh scripts/sim.tcl --core extracted --param wave=1 tb/whole.sp tt`, extracted core).

![output edges](output_edges.png)

## 8 Dead-time accuracy

### 8.1 Ramp delay and trim

The ramp delay against code is shown below at the four corners (`make plots`, `tb/core.sp` on the extracted core). The corners lie within 0.15 ns of each other, because the ramp capacitor and the reference current are the same at every corner and only the comparator and the bias move. The code step is 0.09 to 0.34 ns over the range and 0.18 to 0.22 ns at the trimmed codes, so the trim leaves at most one step of error, always above the target because the search keeps the last code that was still too slow.

![ramp delay](ramp_delay.png)

### 8.2 Corners and mismatch

The dead time at every corner and over the 30 mismatch draws at ss_cold is shown below (`make plots`, from the values of the CI run).

![dead time](dead_time.png)

The model gives the spread over 2000 draws at each corner. The sigma of 0.054 to 0.062 ns is mostly the code step, whose error is spread evenly over one step (0.2 ns / sqrt 12 = 0.058 ns). The channel delays add 5 to 12 ps of sigma each. The DAC units (sigma 0.8 to 1.1 %) and the comparator offset (sigma 5.2 to 5.4 mV) only move the trimmed code, because the trim sees them.

### 8.3 Drift after the trim

The trim is made once at start-up. vref follows vdd while the ramp current follows the bias reference, so the ramp delay and the dead time follow a later change of the core supply. The model gives +0.66 ns for a supply change from 1.2 V to 1.32 V after the trim and -0.59 ns for a change to 1.08 V at tt, and the same within 0.12 ns at ss and ff (`make sweep`, `results/sweep.md`). Temperature moves the trimmed dead time by less than 0.07 ns from -40 C to 125 C. A user that needs the dead time within the stretch window of ±0.8 ns must hold the core supply within about ±10 % of its value at the trim, or trim again.

The supply drift was checked on transistors at tt (`make sweep`, `results/drift_check.md`, extracted core). The whole circuit trims at 1.2 V, the supply then moves to 1.08 V or 1.32 V, and the PWM pulse follows 4 us later, when the bias rails have settled. The table below compares the check with the model.

| Supply after the trim | Dead time rise, transistors | Dead time rise, model | Dead time fall, transistors | Dead time fall, model |
|---|---|---|---|---|
| 1.08 V | 9.67 ns | 9.64 ns | 9.69 ns | 9.64 ns |
| 1.32 V | 10.91 ns | 10.89 ns | 10.92 ns | 10.90 ns |

The bias rails settle with a time constant near 0.1 us after a supply step. In an earlier form of the same check, with the PWM edge 20 ns after a supply step of 10 ns, the dead time at that edge was 9.0 ns after a step up to 1.32 V and 11.9 ns after a step down to 1.08 V. A fast supply step therefore moves the dead time by up to twice its settled drift for about 0.5 us.

![drift](drift.png)

## 9 Model

`model/dt_model.sv` is a real-number SystemVerilog model of the delay cell and the two channels. The same `cal_sar` RTL runs against it. Its equations are listed below.

| Quantity | Equation |
|---|---|
| DAC current | I(code) = Iu (sum of the 32 base units and the units of the set groups), each unit 1 + its mismatch draw |
| Ramp delay, start to trip | t0 + Cr (vref + Vos) / I + tc + kc / sqrt(I / Cr) |
| Decision | high when clk-to-start + ramp delay < high time + capture time |
| Dead time at PWM rise | pwm-to-start + ramp delay + trip-to-hs_in + hs turn-on - (pwm-to-ls_in fall + ls turn-off) |
| Dead time at PWM fall | the same with the sides exchanged |

`model/bench.tcl` fits the parameters at each corner from block runs on the extracted core: the DAC current at five codes (`model/current.sp`), the ramp crossing and trip times at five codes (`model/ramp.sp`), the edge-logic delays and the capture time of the decision flip-flop by bisection (`model/path.sp`), and the channel delays (`tb/chain.sp`). The fit leaves at most 25 ps of error over the five codes. The spreads come from the kit's mismatch data. The unit current sigma is the kit's threshold and gain-factor coefficients for the unit's PMOS area, the threshold term weighted by the gm / Id that the DAC run shows. The comparator offset and the channel delay spreads come from 8 runs each with the kit's mismatch models. The fitted parameters of each corner are in `results/model/CORNER.params`.

The bench then trims the model, runs 2000 draws, and compares the trimmed dead time with its own whole-circuit run of reset, trim and one PWM pulse. The table below gives the comparison from `make model`.

| Corner | Code, model and transistors | Dead time rise, model / transistors (ns) | Dead time fall, model / transistors (ns) | Error (ns) |
|---|---|---|---|---|
| tt | 11 | 10.232 / 10.249 | 10.249 / 10.274 | 0.025 |
| ss_hot | 13 | 10.215 / 10.239 | 10.238 / 10.269 | 0.031 |
| ss_cold | 13 | 10.264 / 10.290 | 10.280 / 10.322 | 0.041 |
| ff_cold | 10 | 10.159 / 10.172 | 10.164 / 10.188 | 0.024 |

The model leaves out the mismatch of the edge logic's standard cells, which the 30 whole-circuit mismatch runs hold.

## 10 Calibration logic

`cal_sar` is synthesisable SystemVerilog, compiled by Verilator for ngspice d_cosim in the transistor benches. Its testbench runs it against the model at the four corners with 300 mismatch draws each and at clock high times of 9.6, 10 and 10.4 ns, checks the trimmed code against the best code, done within 64 cycles, the code held after done, reset in the middle of a search and both ends of the code range. A reset test in Icarus fails on any unknown or floating output after reset. `flow/run.sh` takes `cal_sar` through the kit's OpenROAD flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, times the routed block with a 5 % derate one corner at a time, and runs the kit's KLayout DRC on its GDS. The block clock is the delayed falling edge of the trim clock, so dec gets the period less the 1.2 ns margin that the row `sar_clock_margin` holds.

## 11 Layout

The drawn core measures 159.9 by 94.0 um. The DAC units sit in a 9 by 7 array of one orientation, each binary group point-symmetric about the centre unit, with a ring of dummy units and the 20 reference units of the mirror above it. Six MIM capacitors over the array decouple the cascode rail. The comparator input pair is drawn in common centroid with dummies, and the reference and cascode-rail dividers as 18 equal rppd units interleaved in one strip with two dummies at each end. The layout passes the kit's KLayout DRC deck and the project's own rule script with no violation, and matches the schematic (core, `make layout lvs`).

![dtcore layout](dtcore_layout.png)

## 12 Unmet and pending figures

Every row of the specification is met in the CI run of this revision. One figure of the project's own rows is missed outside CI and stands in `signoff/pending`.

| Figure | Condition | Limit | Value | Status |
|---|---|---|---|---|
| Lowest level of a shifter node | ss, -40 C, 1.08 V core, 3.6 V driver (a crossing outside the corners) | -0.3 V min, own row | -0.39 V | unmet, `results/crossings_extracted.md`; a 2 um pull-down gave -0.21 V but cut the HV latch hold margin to 0.15 ns at ff_cold |

The following were not run. The dead-time jitter has no estimate, because the comparator's noise was not simulated. Density and antenna rules were not run on the core layout. The drift of the dead time over the mismatch draws after a supply change was not simulated.
