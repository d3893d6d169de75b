# Outcal datasheet

Self-calibrating dead-time generator and 1.2 V to 3.3 V gate pre-driver for one half-bridge leg, IHP SG13G2.

## 1 Description

Outcal turns one PWM command into two gate drives, `hs` and `ls`, with a dead time of 10 ns at both PWM edges. A single ramp delay cell sets the dead time. At start-up a successive-approximation search trims the ramp current until the ramp delay equals the 10 ns high time of a 50 MHz clock. The same ramp then runs once per PWM edge, so both edges carry the trimmed delay, and the terms that the trim cannot see are kept small by symmetric turn-on and turn-off paths. Each output is a cross-coupled level shifter, an sg13_hv set-reset latch and a tapered sg13_hv driver sized for 5 pF. A detector in the driver domain holds both outputs low while the core supply is below about 0.9 V.

The dead-time core (bias mirror, 5-bit current DAC, ramp capacitor with its reset switch and reference divider, comparator) is drawn, checked and extracted. Every figure in this datasheet says whether it comes from the extracted core with the other cells as schematics, from schematics alone, or from the real-number model.

## 2 Block diagram

```
 ┌─ dtcore, drawn and extracted ─────────────────────────────────────────────┐
 │ iref ─► MIRROR + vdd share ─vbpd─ 1.8 us filter ─vbp─► DAC (16 base + 5-bit code + half after trim) ─► ramp (cap_cmim, reset switch)
 │           vbc rail (compensated rppd divider)                            │   │
 │                        vdd ─► rppd divider ─ vref ───────────► COMPARATOR ─ trip
 └───────────────────────────────────────────────────────────────────────────┘
 clk ──┬─────────────────────► START MUX ◄── (pwm xor q) and ready   │
       │                          │ start      ▲ timed after start   ▼
       ├─► DECISION FLIP-FLOP ◄── trip         falls, cleared by trip
       │   (falling clk)  │ dec            1.48 ns GATING (q flip-flop on trip)
       └─► dt_sarclk (gate on cal, six delay cells)
           │              ▼                             │ hs_in        │ ls_in
 rst ──► CALIBRATION SAR ─ code[4:0], cal, done, at_limit ─buf─►  LEVEL SHIFTER     LEVEL SHIFTER
                                                    HV LATCH ◄clear─ HV LATCH ◄── UVLO (vdd good)
                                                    HV DRIVER         HV DRIVER
                                                       │ hs (5 pF)       │ ls (5 pF)
```

The ramp current is (16 + code) units of about 0.48 uA at tt (0.41 to 0.56 uA over the corners) during the search, and half a unit more once `cal` has fallen, which puts the trimmed delay in the middle of its code step. The comparator trips when the ramp crosses vref, a quarter of vdd. The search is clocked by the falling clock edge delayed by 1.4 to 3.4 ns, so each trial code reaches the DAC while the ramp is held in reset. The delay chain of the search clock is gated by `cal`, so it stands still once the trim is done.

The bias rails follow the core supply at every frequency. The mirror's diode node feeds vbp through 474 kohm of rppd with 3.8 pF of MIM to vdd, so the charge that the bias reference pin takes when vdd moves does not reach the DAC and the comparator. vref (vdd / 4) and the cascode rail vbc (vdd / 6) are compensated dividers, with the capacitance to vdd and to vss in the inverse ratio of the resistances. Every bias MIM has its bottom plate on its supply.

vref follows vdd, so a ramp current fixed by the reference alone would make the ramp time grow with the supply. Five units of the divider strip (99 kohm) from the diode node to vss draw a share of about 6.6 uA through the diode, (vdd - Vsg) / 99 kohm, which follows vdd as vref does. The diode holds 36 unit sources for the 16.6 uA, so the DAC units keep their current near half a microampere. The share moves the diode's Vsg with vdd as well, by a few percent of the supply change, so 180 fF of MIM from vbp to vss make the filter a divider with the same ratio and a supply step reaches the DAC at once. A transmission gate across the filter resistor is closed while `rst` is high, so the filter starts settled when the trim begins.

## 3 Pins

The pins of the top level `outcal` are listed below.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | core | core supply, 1.08 to 1.32 V |
| vddh | supply | driver | driver supply, 3.0 to 3.6 V |
| vss | supply | both | ground |
| iref | input | core | 10 uA bias current drawn from the pin by a current sink, which must work down to 0.3 V (the pin sits at 0.36 V or more at every corner and at 0.325 V at ss, -40 C, 1.08 V, 12 uA with the worst resistors, in a run of the mirror alone) |
| clk | input | core | 50 MHz, 50 % trim clock |
| rst | input | core | reset, high active, holds both outputs low and starts a trim when released |
| pwm | input | core | PWM command, high asks for the high side |
| hs | output | driver | high-side gate drive, 0 to vddh |
| ls | output | driver | low-side gate drive, 0 to vddh |
| done | output | core | trim finished |
| at_limit | output | core | high with `done` when the trim ended on code 0 or 31, where the code range is used up (bias missing, clock far off) |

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
| Reset held from the start of power-up | 8 | | | us |

A transmission gate across the bias filter is closed while `rst` is high, so vbp follows the mirror's diode node during reset and the filter has settled when the trim starts. The hold is counted from the start of power-up, with the supplies and the bias reference reaching their levels within 1 us. The `powerup` bench ramps vdd, vddh and the reference from zero between 0.1 and 1.1 us, releases reset at 8 us, and compares the trim with one from a settled bias on the same circuit. The table below gives the CI run on the extracted core.

| Corner | Reference | Code after power-up | Code of the settled trim | Dead time rise | Dead time fall |
|---|---|---|---|---|---|
| ss_cold | 8 uA | 27 | 27 | 10.31 ns | 10.30 ns |
| ff_cold | 12 uA | 8 | 8 | 9.97 ns | 9.95 ns |

The rows `powerup_code_*` ask for the two codes within one, and `powerup_dead_*` for 8.5 to 11.5 ns.

The gate settles vbp with about 1 us at ss, -40 C, where it has the least drive, and a release at 6 us left the trim two codes off there on the extracted core (`doc/failures/powerup-bias-settling.md`). Without the gate, a release at 8 us ended on code 31 with `at_limit` high (schematic core with wire loads).

A core supply dip that trips the undervoltage detector clears both outputs but leaves the search and its code as they were, and it disturbs vbp. `rst` must then be asserted again for the same hold, so that the IP trims afresh once vbp has settled. A search started as soon as the supply returns would run with the DAC current up to a third low after a dip to 0.4 V, and the old code gives about 15 ns right after such a dip.

## 5 Electrical characteristics

The table below gives every figure with its condition, limit and value, and the run that made it. The sources are:

- **CI**: `signoff run signoff/outcal.toml` in the CI run of this revision, on the extracted core less its shorted dummies, with the other cells as schematics (`build/signoff/outcal/spec/values.csv`).
- **core**: `signoff run signoff/dtcore.toml` in the same CI run, the extracted core alone.
- **model**: the real-number model `model/dt_model.sv` with `rtl/cal_sar.sv`, from `make model` (`results/model.md`) and `make sweep` (`results/sweep.md`), with parameters fitted from block runs on the extracted core.
- **check**: `make sweep`, transistor check of the supply drift (`results/drift_check.md`), extracted core.

### 5.1 Dead time

The dead time after the trim, its spread and the model's agreement are listed below.

| Figure | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Dead time at PWM rise | four corners, after trim | 8.5 to 11.5 ns | 10.08 to 10.18 ns | CI, `whole` |
| Dead time at PWM fall | four corners, after trim | 8.5 to 11.5 ns | 10.07 to 10.19 ns | CI, `whole` |
| Dead time at PWM rise and fall, centred trim, own rows | four corners | 9.7 to 10.3 ns | 10.07 to 10.19 ns | CI, `whole` |
| Dead time at PWM rise and fall, stretch | four corners | 9.2 to 10.8 ns | met | CI, `whole` |
| Dead time at PWM rise, mismatch | ss_cold, 30 draws | 8.0 to 12.0 ns | 10.10 to 10.33 ns | CI, `whole` |
| Dead time at PWM fall, mismatch | ss_cold, 30 draws | 8.0 to 12.0 ns | 10.10 to 10.35 ns | CI, `whole` |
| Highest level both outputs hold at once, mismatch | ss_cold, 30 draws | 1.5 V max | below 6 nV | CI, `whole` |
| Both shifters flip on every edge, mismatch | ss_cold, 30 draws | every draw | every draw | CI, `whole` |
| Trim yield, dead time 8 to 12 ns and no overlap | four corners, 2000 draws each | 99 % min | 100 % at every corner | model, `make model` and CI `model` |
| Dead-time sigma over 2000 draws | four corners | | 0.060 to 0.094 ns | model, `make model` |
| Trimmed dead time, model against transistors, worse edge | four corners | 0.3 ns max | 0.017 to 0.140 ns | CI, `model` |
| Dead time with a 48 % and 52 % clock | four corners | | 9.65 to 9.88 ns and 10.43 to 10.72 ns | model, `make sweep` |

### 5.2 Trim

The figures of the trim search and its range are listed below.

| Figure | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Clock cycles from reset release to done | four corners | 64 max | 8 at every corner | CI, `whole` |
| Trimmed code | tt, ss_hot, ss_cold, ff_cold | | 15, 21, 22, 10 | CI, `whole` |
| Trimmed code, reference 8 uA and 12 uA | four corners | 2 to 29 | 13 to 27 and 8 to 17 | CI, `trim` |
| Trimmed code at the pairings that need the most and the fewest units | section 8.1 | 2 to 29 | 7 (fewest) to 26 (most) | `make crossings`, extracted core |
| Trim cycles, reference 8 uA and 12 uA | four corners | 64 max | 8 | CI, `trim` |
| Code for a 10 ns ramp delay | four corners | 2 to 29 | 9.86 to 18.62 | CI, `core` at ss_hot; core at tt, ss_cold, ff_cold |
| Ramp delay falls at every code step | four corners | every step | every step | CI, `core`; core |
| Core supply current while trimming, analog blocks and buffers | tt | 200 uA max | 118.9 uA | CI, `whole` |
| Current of the search logic at 50 MHz, from its power | tt, typical library, activity 0.1 on every input | | 42.4 uA (50.9 uW at 1.2 V) | CI, `flow` |
| Core supply current while trimming, sum of both | tt | 200 uA max | 161.3 uA | CI, `whole` and `flow` |
| `at_limit` after a trim with the bias reference 20 % off | four corners, 8 and 12 uA | low | low | CI, `trim` |
| `at_limit` after a trim with no bias current | tt | high | high (code 31) | CI, `trim` |
| Level of the bias reference pin after the trim | four corners, 8 and 12 uA | 0.3 V min | 0.352 V (ss_cold, 12 uA) to 0.747 V | CI, `trim` |
| Search clock margin over dec | four corners | 1.2 ns min | 1.29 to 2.99 ns | CI, `sarclk`, schematic |

### 5.3 Output channels

The delays, edges and levels of the two output channels are listed below.

| Figure | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Turn-off delay, PWM to output 50 %, worse channel | ss_hot, ss_cold | 4.0 ns max | 2.45 to 3.20 ns | CI, `whole` |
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
| Start delay, clock against PWM | four corners | -0.2 to 0.2 ns | 0.024 to 0.059 ns | CI, `edge` |
| Ready after the ramp reset | four corners | 0.5 ns min | 2.91 to 5.52 ns | CI, `edge` |
| q delay minus decision capture | four corners | -0.2 to 0.2 ns | 0.039 to 0.126 ns | CI, `edge` |

### 5.5 Calibration logic

The figures of the logic testbenches and the OpenROAD flow of `cal_sar` are listed below.

| Figure | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Failed checks of the logic testbenches | four model corners | 0 | 0 | CI, `logic` (Icarus) |
| Routing, antenna and KLayout DRC violations | kit's OpenROAD flow | 0 | 0 | CI, `flow` |
| Worst setup slack, slow and fast corners, 5 % derate | 50 MHz | 0 ns min | 0.065 | CI, `flow` |
| Worst hold slack, slow and fast corners, 5 % derate | 50 MHz | 0 ns min | 0.13 | CI, `flow` |
| Power of `cal_sar` at 50 MHz | typical library, activity 0.1 on every input | | 50.9 uW | CI, `flow` |

## 6 Trim sequence

Reset holds `cal` high and both outputs low. The search starts on the second delayed falling clock edge after `rst` falls and tries one bit a clock cycle, MSB first. Each trial code is applied while the clock is low and the ramp is held in reset. The ramp starts at the next rising clock edge, and the decision flip-flop takes `trip` at the falling edge. A high decision means that the ramp crossed vref within the high time, so the trial bit is cleared. After five trials the code is frozen, `done` rises and `cal` falls. The falling `cal` switches on the half unit of the DAC, so every PWM edge after the trim runs with half a unit more current than the search saw. The search ends on the code whose delay is at or just above the high time, with the next code below it, so the half unit moves the trimmed delay from the slow edge of that step to its middle. The whole trim takes 8 clock cycles from the release of reset at every corner.

```
clk      _|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__
rst      ‾‾‾‾‾‾‾\_______________________________________________
code     00000000000000000|10000|x1000|xx100|xxx10|xxxx1|xxxxx...
ramp        (held)          /|      /|      /|      /|      /|
dec                        trial 16  8       4       2       1
done     ______________________________________________/‾‾‾‾‾‾‾‾
```

The trimmed code follows the ramp current and capacitance of the part. It is 15 at tt, 21 at ss_hot, 22 at ss_cold and 10 at ff_cold, and it stays between 8 and 27 when the bias current is 20 % off.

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

The ramp delay against code is shown below at the four corners (`make plots`, `tb/core.sp` on the extracted core). The ramp delay follows the product of ramp capacitance and vref over the ramp current. The supply share makes the ramp current follow vdd as vref does, so the supply drops out of the product, and it dilutes the bias reference: 20 % off in the reference moves the mirror current by about 12 %. What remains is the capacitor, the share resistor and the process. The DAC spans 16 to 47 units, 2.5 to 1 between codes 2 and 29, and the trimmed codes at the pairings that need the most and the fewest units lie between 7 and 27. The code step is 2 to 6 % of the delay, largest at low codes. The search keeps the last code that was still too slow, and the half unit that joins after the trim takes the dead time back by half a step, so the error lies within half a step either way (section 6).

The trimmed codes at the pairings of process, supply, temperature, passives and bias reference that need the most and the fewest units are listed below (`make crossings`, `results/crossings_extracted.md`, extracted core). The share is smallest at 1.08 V with the worst resistors, so the most units are now needed at the low supply, where the `trim` rows of the CI run hold the slow corners at 8 uA (code 27 at ss_hot and ss_cold with 8 uA). Every code lies at least two codes inside the range.

| Pairing | Process | vdd | Temperature | Passives | Reference | `core` code_10ns | `trim` code |
|---|---|---|---|---|---|---|---|
| most units | ss | 1.32 V | 125 C | wcs | 8 uA | 24.0 | 26 |
| most units | ss | 1.32 V | -40 C | wcs | 8 uA | 23.7 | 25 |
| most units | tt | 1.32 V | 125 C | wcs | 8 uA | 22.2 | 24 |
| most units | tt | 1.32 V | -40 C | wcs | 8 uA | 22.1 | 23 |
| most units | ff | 1.32 V | 27 C | wcs | 8 uA | 20.7 | 21 |
| fewest units | ss | 1.08 V | -40 C | bcs | 12 uA | 9.1 | 11 |
| fewest units | tt | 1.08 V | 27 C | bcs | 12 uA | 8.0 | 9 |
| fewest units | tt | 1.08 V | 125 C | bcs | 12 uA | 7.8 | 9 |
| fewest units | ff | 1.08 V | 125 C | bcs | 12 uA | 6.6 | 7 |
| fewest units | ff | 1.08 V | -40 C | bcs | 12 uA | 6.8 | 7 |

The trim lands about one code above the `core` figure, because the start path and the setup of the decision flip-flop take part of the 10 ns high time.

![ramp delay](ramp_delay.png)

### 8.2 Corners and mismatch

The dead time at every corner and over the 30 mismatch draws at ss_cold is shown below (`make plots`, from the values of the CI run).

![dead time](dead_time.png)

The model gives the spread over 2000 draws at each corner. The sigma of 0.060 to 0.094 ns is mostly the code step, whose error is spread evenly over one step (0.3 ns / sqrt 12 = 0.087 ns near the trimmed codes, less at the higher codes of the slow corners). The channel delays add 3 to 12 ps of sigma each. The DAC units (sigma 0.88 to 1.22 %) and the comparator offset (sigma 7.1 to 7.3 mV) only move the trimmed code, because the trim sees them. The half unit is off during the trim, so its mismatch (sigma 0.62 to 0.86 % of its own current) reaches the dead time, but as about 1.6 % of the ramp current it adds about 1 ps.

### 8.3 Drift after the trim

The trim is made once at start-up, so a later change of the core supply or the temperature moves the dead time by whatever the trim no longer sees. vref follows vdd, and without a share of the ramp current that follows vdd as well, the ramp time grew with the supply by about 0.055 ns per % (+0.8 ns over the range at tt, `doc/failures/supply-drift.md`). The supply share in the mirror (section 2) cancels that growth for the ramp alone: the `core` testbench at a fixed code moves the delays near 10 ns by +0.04 to +0.07 ns from 1.08 to 1.32 V at tt on the extracted core (codes 10 to 12, before the fifth share unit). In the whole circuit the edge logic and the channels run from the same supply, and at ss, -40 C they shorten the dead time by about 0.4 ns over the range, which the ramp share does not see.

The `supply` testbench trims at one end of the core supply range and steps the supply to the other (section 8.4). The dead time of the two edges 950 ns and 1 us after the step, against the quiet edges at the trim's supply, is listed below from the CI run.

| Case | Corner | Trim at | Run at | Quiet edges | Edges 950 ns and 1 us after the step | Row 9.5 to 10.5 ns |
|---|---|---|---|---|---|---|
| 1 | tt | 1.32 V | 1.08 V | 10.15, 10.15 ns | 10.15, 10.14 ns | met |
| 2 | tt | 1.08 V | 1.32 V | 9.98, 9.99 ns | 9.95, 9.95 ns | met |
| 1 | ss_cold | 1.32 V | 1.08 V | 10.25, 10.22 ns | 10.59, 10.59 ns | unmet by 0.09 ns |
| 2 | ss_cold | 1.08 V | 1.32 V | 10.32, 10.32 ns | 9.93, 9.93 ns | met |
| 1 | ff_cold | 1.32 V | 1.08 V | 10.07, 10.08 ns | 10.12, 10.11 ns | met |
| 2 | ff_cold | 1.08 V | 1.32 V | 10.15, 10.14 ns | 10.07, 10.06 ns | met |

The drift over the whole supply range is within 0.1 ns at tt and ff_cold. At ss_cold the dead time moves by about 0.37 ns against the supply, and the trim at 1.32 V run at 1.08 V misses the row, which stands in section 12.

The bias filter settles with 1.8 us (about 3 us at ss_cold), so the edges 1 us after the step do not show the whole of the settled drift. Three runs at ss_cold with different capacitors from vbp to vss, on the schematic core with wire loads, settle to a common value about 0.1 ns further out than the edges at 1 us, which puts the settled dead time near 10.7 ns after a trim at 1.32 V and a move to 1.08 V (`doc/failures/supply-drift.md`, an estimate fitted to runs of 1 us). A user that needs the dead time within 9.5 to 10.5 ns at ss, -40 C must trim at the supply where the IP runs, or trim again after a change of more than about half the range.

The model gives the settled drift when the trim runs at 1.2 V and 27 C and the supply or the temperature then moves (`make sweep`, `results/sweep.md`, figure below). From 1.08 to 1.32 V the dead time moves from 10.18 to 10.13 ns at tt, from 10.20 to 10.03 ns at ss and from 10.10 to 10.14 ns at ff, all at 27 C, and from -40 C to 125 C by less than 0.06 ns. The model fits its parameters at each supply point, so it holds the share. The sweep moves the supply at 27 C only, so it does not cover the 0.35 ns that the whole circuit adds at ss, -40 C. The transistor check of the same case at tt (`make sweep`, `results/drift_check.md`, extracted core) trims at 1.2 V, moves the supply, and takes the PWM pulse 4 us later. The table below compares it with the model.

| Supply after the trim | Dead time rise, transistors | Dead time rise, model | Dead time fall, transistors | Dead time fall, model |
|---|---|---|---|---|
| 1.08 V | 10.23 ns | 10.18 ns | 10.21 ns | 10.18 ns |
| 1.32 V | 10.15 ns | 10.13 ns | 10.16 ns | 10.14 ns |

![drift](drift.png)

### 8.4 Supply steps and ripple

The bias rails follow the core supply at every frequency (section 2), so a supply step moves the dead time at once to close to its value 1 us later. The `supply` testbench trims the whole circuit at 1.32 V (case 1) or 1.08 V (case 2), takes a quiet PWM rise and fall, then steps the core supply across the whole range to 1.08 V or 1.32 V in 10 ns and takes PWM edges 20 ns, 100 ns, 950 ns and 1 us after the step. Case 3 resets and trims again at 1.2 V under 60 mV peak to peak of ripple at 5 MHz and then at 1 MHz, with PWM edges at the peak, the zero crossings and the trough. The table below gives the results of the CI run, on the extracted core with the other cells as schematics.

| Case | Corner | Dead time at every edge | Largest shift from the quiet edge | Trimmed code |
|---|---|---|---|---|
| 1, 1.32 V to 1.08 V | tt | 10.06 to 10.15 ns | 0.09 ns | 15 |
| 1, 1.32 V to 1.08 V | ss_cold | 10.22 to 10.63 ns | 0.40 ns | 20 |
| 1, 1.32 V to 1.08 V | ff_cold | 10.04 to 10.12 ns | 0.05 ns | 10 |
| 2, 1.08 V to 1.32 V | tt | 9.95 to 10.05 ns | 0.06 ns | 16 |
| 2, 1.08 V to 1.32 V | ss_cold | 9.93 to 10.32 ns | 0.39 ns | 21 |
| 2, 1.08 V to 1.32 V | ff_cold | 10.06 to 10.17 ns | 0.08 ns | 10 |
| 3, ripple at 5 MHz, then 1 MHz | tt | 10.09 to 10.17 ns | 0.07 ns | 15 under both ripples |
| 3, ripple at 5 MHz, then 1 MHz | ss_cold | 10.02 to 10.12 ns | 0.08 ns | 21 under both ripples |

The step rows run at tt and ss_cold, and the drift rows at ff_cold as well.

The limits are 8.5 to 11.5 ns at every edge and 0.8 ns of shift under ripple (rows `supply_dead_min`, `supply_dead_max`, `supply_ripple_shift`), and 9.5 to 10.5 ns at the edges 950 ns and 1 us after the step (rows `supply_drift_min`, `supply_drift_max`, section 8.3). The bench sets the core supply itself, so ss_cold and ff_cold here differ from the corners of the same name in process, temperature and passives only. Before this revision the step cases trimmed at 1.2 V and stepped by 10 %. A step across the whole range is twice as large, and it holds the drift of section 8.3 as well.

Before the rails were mended, a 10 % step ending 20 ns before a PWM edge gave 11.9 ns, outside the window, and a 3 % ripple at 3.3 MHz moved the trimmed code by two (`doc/failures/core-supply-step-bias.md`).

### 8.5 Jitter

The dead-time jitter is an estimate from `.noise`, since ngspice has no periodic noise analysis and its devices are silent in transient. It adds in root sum of squares the comparator's input-referred noise at its trip point, the noise of the vref divider and the kT/C of the ramp node, each over the ramp slope. It also adds the noise of the DAC current into the ramp, with the mirror, the vbp filter and the bias sink, weighted by the averaging window of the 7.0 to 8.0 ns ramp. Every band runs from 1 kHz to 10 GHz, so slower noise counts as drift after the trim (section 8.3), and a band down to 1 Hz would add 0.3 to 0.4 ps. The kit's rppd resistors and MOS make noise in `.noise`. The edge logic, the output channels, the clock and the supplies are not included. The terms at each corner are listed below in ps rms (`make noise`, `results/noise.md`, core cells from the schematic with the wire loads of the extraction).

| Corner | Comparator | Divider | Ramp reset | Ramp current | Total |
|---|---|---|---|---|---|
| tt | 6.05 | 1.41 | 2.67 | 8.32 | 10.7 |
| ss_hot | 8.52 | 1.60 | 3.06 | 8.60 | 12.6 |
| ss_cold | 5.06 | 1.18 | 2.29 | 7.41 | 9.34 |
| ff_cold | 4.62 | 1.23 | 2.31 | 7.79 | 9.43 |

Of the ramp current, the DAC units give 7.1 to 8.4 ps, the mirror, the supply share and the vbp filter 1.8 to 2.1 ps and the bias sink 0.66 to 0.77 ps. The share dilutes the sink's noise in the mirror current, which is why the sink's term fell from 1.1 to 1.4 ps before the share.

## 9 Model

`model/dt_model.sv` is a real-number SystemVerilog model of the delay cell and the two channels. The same `cal_sar` RTL runs against it. Its equations are listed below.

| Quantity | Equation |
|---|---|
| DAC current | I(code) = Iu (sum of the 16 base units and the units of the set groups), each unit 1 + its mismatch draw, plus Ih (1 + its draw) once `cal` is low |
| Ramp delay, start to trip | t0 + Cr (vref + Vos) / I + tc + kc / sqrt(I / Cr) |
| Decision | high when clk-to-start + ramp delay < high time + capture time |
| Dead time at PWM rise | pwm-to-start + ramp delay + trip-to-hs_in + hs turn-on - (pwm-to-ls_in fall + ls turn-off) |
| Dead time at PWM fall | the same with the sides exchanged |

The decision takes the ramp delay without Ih, as the search runs with `cal` high, and both dead times take it with Ih.

`model/bench.tcl` fits the parameters at each corner from block runs on the extracted core: the DAC current at five codes with `cal` high and low (`model/current.sp`), whose difference is the half unit Ih, the ramp crossing and trip times at five codes (`model/ramp.sp`), the edge-logic delays and the capture time of the decision flip-flop by bisection (`model/path.sp`), and the channel delays (`tb/chain.sp`). The fit leaves at most 20 ps of error over the five codes. The spreads come from the kit's mismatch data. The unit current sigma is the kit's threshold and gain-factor coefficients for the unit's PMOS area, the threshold term weighted by the gm / Id that the DAC run shows. The comparator offset and the channel delay spreads come from 8 runs each with the kit's mismatch models. The fitted parameters of each corner are in `results/model/CORNER.params`.

The bench then trims the model, runs 2000 draws, and compares the trimmed dead time with its own whole-circuit run of reset, trim and one PWM pulse. The table below gives the comparison from `make model`.

| Corner | Code, model / transistors | Dead time rise, model / transistors (ns) | Dead time fall, model / transistors (ns) | Error (ns) |
|---|---|---|---|---|
| tt | 15 / 15 | 10.151 / 10.168 | 10.168 / 10.164 | 0.017 |
| ss_hot | 21 / 21 | 10.136 / 10.181 | 10.159 / 10.191 | 0.045 |
| ss_cold | 21 / 22 | 10.264 / 10.116 | 10.280 / 10.108 | 0.172 |
| ff_cold | 10 / 10 | 10.092 / 10.072 | 10.097 / 10.071 | 0.027 |

At ss_cold the model's trim ends one code below the transistors', on the longer delay, so the two dead times differ by most of a code step. The half unit is fitted at 0.209 to 0.279 uA, 0.50 to 0.51 of a unit, and moves the ramp delay by 0.11 to 0.17 ns.

The model leaves out the mismatch of the edge logic's standard cells, which the 30 whole-circuit mismatch runs hold.

## 10 Calibration logic

`cal_sar` is synthesisable SystemVerilog, compiled by Verilator for ngspice d_cosim in the transistor benches. Its testbench runs it against the model at the four corners with 300 mismatch draws each and at clock high times of 9.6, 10 and 10.4 ns, checks the trimmed code against the best code, done within 64 cycles, the code held after done, `at_limit` against the code after every search, reset in the middle of a search and both ends of the code range. A reset test in Icarus fails on any unknown or floating output after reset. `flow/run.sh` takes `cal_sar` through the kit's OpenROAD flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, times the routed block with a 5 % derate one corner at a time, and runs the kit's KLayout DRC on its GDS. The block clock is the delayed falling edge of the trim clock, so dec gets the period less the 1.2 ns margin that the row `sar_clock_margin` holds.

## 11 Layout

The drawn core measures 213.2 by 103.2 um. The DAC units sit in a 9 by 7 array of one orientation, with the 16 base units and each binary group point-symmetric about the centre unit, and the 16 sites that the base gave up as dummy units. The 36 reference units of the mirror fill the four rows above the DAC inside a ring of dummy units. Every terminal of a dummy unit and of the switch pair of each reference unit sits on vdd, so LVS drops those 256 MOS, and the benches simulate the extraction without them. The reference cascode, R1, the 24 units of the vbp filter resistor and, above them, the five units of the supply share sit in a block above the mirror, with the start-up switch beside the two ends of the filter. The half unit of the DAC is drawn as two unit sources with their steering pair and the `cal` inverter below the comparator. The filter MIM of vbp and the MIMs of vbc and vref to vdd share one vdd plate in a column of their own, and the 11 um MIM from vbp to vss sits at its end, fed from the analog cell's vss rail on Metal4 under the filter MIM. Six MIM capacitors over the array take vbc to vss, and the vref MIM to vss lies over the divider strip, so signal lines still run under those two. The comparator input pair is drawn in common centroid with dummies, and the reference and cascode-rail dividers as 18 equal rppd units interleaved in one strip with two dummies at each end. The layout passes the kit's KLayout DRC deck and the project's own rule script with no violation, and matches the schematic (`signoff run signoff/dtcore.toml` in the CI run, `make layout lvs`).

![dtcore layout](dtcore_layout.png)

## 12 Unmet and pending figures

Every row of the specification is met in the CI run of this revision. One row of the project's own is not, so `signoff/outcal.toml` ends SIGNOFF OPEN and this revision is not signed off. The items below stand in `signoff/pending`, which also lists the CPU time of CI (README, section 2).

| Figure | Condition | Limit | Value | Status |
|---|---|---|---|---|
| Lowest level of a shifter node | ss, -40 C, 1.08 V core, 3.6 V driver (a crossing outside the corners) | -0.3 V min, own row | -0.39 V | unmet, `results/crossings_extracted.md`; a 2 um pull-down gave -0.21 V but cut the HV latch hold margin to 0.15 ns at ff_cold |
| Dead time 950 ns and 1 us after the core supply moves from the end of its range where the trim ran to the other end | ss_cold, trimmed at 1.32 V, run at 1.08 V | 10.5 ns max, own row | 10.59 ns (CI); 10.51 ns with four share units (`supply` on that extraction) | unmet, section 8.3 and `doc/failures/supply-drift.md`; the supply share cancels the ramp's drift, but the edge logic and channels at ss, -40 C add about 0.35 ns as the supply falls |

The following were not run. Density and antenna rules were not run on the core layout. The drift of the dead time over the mismatch draws after a supply change was not simulated. The settled drift after a supply step at ss_cold was estimated from runs of 1 us (section 8.3), not simulated to the end of the bias filter's settling. The jitter is an estimate from `.noise` (section 8.5).
