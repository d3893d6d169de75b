# Outcal

Outcal is a self-calibrating dead-time generator and 1.2 V to 3.3 V gate pre-driver for one half-bridge leg on IHP SG13G2. At start-up a successive-approximation search trims the current of a ramp delay cell until the ramp delay equals the 10 ns high time of a 50 MHz clock. After the trim the same ramp runs once per PWM edge, so both edges of the PWM carry the trimmed dead time. Each output is a level shifter, an sg13_hv set-reset latch and a tapered sg13_hv driver into 5 pF.

## 1 Block diagram

The dead-time core (mirror, DAC, ramp and comparator) is one cell, `dtcore`, drawn by a Magic script, checked and extracted. Every bench that holds the core simulates its extracted netlist. The edge logic, the channels and the detector stay schematic.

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
       └─► dt_sarclk (gate on cal, six delay cells, falling clk + 1.4 to 3.4 ns)
           │              ▼                             │ hs_in        │ ls_in
 rst ──► CALIBRATION SAR (d_cosim) ─ code[4:0], cal, done, at_limit ─buf─►  LEVEL SHIFTER     LEVEL SHIFTER
                                                    HV LATCH ◄clear─ HV LATCH ◄── UVLO (vdd good)
                                                    HV DRIVER         HV DRIVER
                                                       │ hs (5 pF)       │ ls (5 pF)
```

The search is clocked by the falling clock edge, delayed past the settling of the decision, so each trial code reaches the DAC while the ramp is held in reset. The delay chain of that clock is gated by `cal` and stands still after the trim. The bias rails follow the core supply at every frequency: the mirror's diode node feeds vbp through a 1.8 us rppd and MIM filter referred to vdd, and vref and vbc are compensated dividers, so a supply step moves the dead time straight to its settled value. A share of the mirror current, drawn from the diode node through five rppd units, follows vdd as vref does, so the ramp time does not grow with the supply, and a MIM from vbp to vss lets the filter pass the share at once. A transmission gate across the filter is closed while `rst` is high, so the filter has settled when the trim starts, and a half DAC unit that is off during the search and on after it centres the trimmed dead time on its code step. The layout of the core is shown below (`make plot`, from `build/layout/dtcore.gds`).

![dtcore layout](doc/dtcore_layout.png)

The DAC units sit in a 9 by 7 array of one orientation, the 16 base units and each binary group point-symmetric about the centre unit, with the 16 sites that the base gave up as dummy units, and the 36 reference units of the mirror in four rows above it, inside a ring of dummy units. Every terminal of a dummy unit and of the switch pair of each reference unit sits on vdd, so LVS drops those 256 of the 507 MOS, and the benches simulate a copy of the extraction without them (`build/extracted/dtcore_sim.spice`, written by `scripts/simnet.tcl`). The reference cascode, R1, the 24 rppd units of the vbp filter with the start-up switch beside their ends, and the five units of the supply share sit above the mirror, and the MIMs from vbp, vbc and vref to vdd share one vdd plate in a column of their own, with the MIM from vbp to vss at its end. The half unit sits below the comparator. Six MIM capacitors over the array take vbc to vss. The comparator's input pair is drawn in common centroid (ABBA) with dummies, the load pair with dummies, and the reference and cascode-rail dividers as 18 equal rppd units interleaved in one strip with two dummies at each end. The ramp capacitor sits next to the comparator input, with start and startb below a grounded track.

The ports of the top level `outcal` are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | core supply, 1.08 to 1.32 V |
| vddh | supply | driver supply, 3.0 to 3.6 V |
| iref | input | 10 uA bias current drawn from the pin by a sink that works down to 0.3 V |
| clk | input | 50 MHz, 50 % trim clock |
| rst | input | reset, asserted high, holds the outputs off and starts a trim when released |
| pwm | input | PWM command, high asks for the high side |
| hs, ls | output | high-side and low-side gate drive, 0 to vddh |
| done | output | trim finished |
| at_limit | output | high with done when the trim ended on code 0 or 31 (bias missing, clock far off) |

## 2 Results

The datasheet, `doc/datasheet.md`, gives every figure with its condition, limit, source and run, the trim sequence, the timing at a PWM edge, the model, the drift after the trim, the supply steps and ripple, the jitter estimate and the plots. Its main figures are repeated below. They were made by `signoff run signoff/outcal.toml` and `signoff run signoff/dtcore.toml` in the CI run of this revision (`.ci/run` on a clean clone; `signoff/dtcore.toml` ended SIGNOFF PASS, and `signoff/outcal.toml` ended SIGNOFF OPEN, so it is not signed off, with every failed item in `signoff/pending`), by `make model`, `make crossings`, `make mc`, `make sweep` and `make noise`. Their reports are `build/signoff/NAME/report.json`, with every value in `build/signoff/NAME/spec/values.csv`, and the runs outside CI are recorded in `results/`. The corners are tt (1.2 V, 27 C, 3.3 V driver), ss_hot (1.08 V, 125 C, 3.0 V), ss_cold (1.08 V, -40 C, 3.0 V) and ff_cold (1.32 V, -40 C, 3.6 V), with the kit's worst and best passives at the slow and fast corners.

In the Source column, "extracted core" means that the bench simulated the capacitance-only extraction of the drawn `dtcore`, less the MOS whose four terminals sit on one rail, together with the schematics of the cells that are not drawn (edge logic, channels, detector and the kit's standard cells). "Model" means the real-number model with its parameters fitted from block runs on the extracted core.

| Row | Condition | Figure | Limit | Source |
|---|---|---|---|---|
| Trims and switches (`main_tt`) | tt | 1 | 1 | extracted core, `whole` |
| Trims and switches (`main_corners`) | four corners | 1 at all four | 1 | extracted core, `whole` |
| Dead time at PWM rise | four corners | 10.08 to 10.18 ns | 8.5 to 11.5 ns | extracted core, `whole` |
| Dead time at PWM fall | four corners | 10.07 to 10.19 ns | 8.5 to 11.5 ns | extracted core, `whole` |
| Dead time, centred trim (`centred_trim_rise`, `centred_trim_fall`) | four corners | 10.07 to 10.19 ns | 9.7 to 10.3 ns | extracted core, `whole` |
| Dead time at PWM rise, mismatch | ss_cold, 30 draws | 10.10 to 10.33 ns | 8.0 to 12.0 ns | extracted core, `whole` |
| Dead time at PWM fall, mismatch | ss_cold, 30 draws | 10.10 to 10.35 ns | 8.0 to 12.0 ns | extracted core, `whole` |
| Shifters flip, mismatch | ss_cold, 30 draws | 1 in every draw | 1 | extracted core, `whole` |
| Output overlap, mismatch | ss_cold, 30 draws | below 6 nV | 1.5 V at most | extracted core, `whole` |
| Trim cycles | four corners | 8 at every corner | 64 at most | extracted core, `whole` |
| Turn-off delay | ss_hot, ss_cold | 2.45 to 3.20 ns | 4 ns at most | extracted core, `whole` |
| Output edge, 10 to 90 % | ss_hot | 1.48 ns | 2 ns at most | extracted core, `whole` |
| Core current while trimming | tt | 118.9 uA, 161.3 uA with the search logic's 42.4 uA from `flow` | 200 uA at most | extracted core, `whole`; `flow` |
| Trimmed code | tt, ss_hot, ss_cold, ff_cold | 15, 21, 22, 10 | | extracted core, `whole` |
| Dead time, stretch | four corners | 10.07 to 10.19 ns | 9.2 to 10.8 ns | extracted core, `whole` |
| Driver supply 2.7 V, stretch | four corners at 2.7 V | works | | extracted core, `whole` |
| Model against transistors (`model_agreement`) | four corners | 0.017 to 0.140 ns | 0.3 ns at most | model and extracted core, `model` |
| Trim yield, 2000 draws (`yield`) | four corners | 100 % at every corner | 99 % at least | model, `model` |
| Logic testbenches (`logic_bench`) | four model corners | 0 failures | 0 | Icarus, `logic` |
| Flow violations (`flow_violations`) | kit's OpenROAD flow | 0 | 0 | `flow` |
| Setup and hold slack (`flow_setup_slack`, `flow_hold_slack`) | slow and fast, 5 % derate | 0.065 and 0.13 ns | 0 ns at least | `flow` |
| Dead time after supply steps across the range to 1.08 and 1.32 V (`supply_dead_min`, `supply_dead_max`) | tt, ss_cold, edges 20 ns to 1 us after the step | 9.93 to 10.63 ns | 8.5 to 11.5 ns | extracted core, `supply` |
| Dead time with the trim at one end of the supply range and the edges at the other (`supply_drift_min`, `supply_drift_max`) | tt, ss_cold, ff_cold, edges 950 ns and 1 us after the step | 9.93 to 10.15 ns, and 10.59 ns at ss_cold trimmed at 1.32 V (unmet, `signoff/pending`) | 9.5 to 10.5 ns | extracted core, `supply` |
| Dead time shift under 60 mV ripple at 5 and 1 MHz (`supply_ripple_shift`) | tt, ss_cold, through trim and PWM | 0.07 to 0.08 ns | 0.8 ns at most | extracted core, `supply` |
| Bias reference pin level (`iref_pin_level`) | four corners, 8 and 12 uA | 0.352 to 0.747 V | 0.3 V at least | extracted core, `trim` |
| Trimmed code, reference 8 uA and 12 uA (`trim_code_range`) | four corners | 13 to 27 and 8 to 17 | 2 to 29 | extracted core, `trim` |
| Trim after power-up, reset released at 8 us (`powerup_*`) | ss_cold 8 uA, ff_cold 12 uA | codes 27 and 8, as the settled trims; dead times 9.95 to 10.31 ns | code within one, 8.5 to 11.5 ns | extracted core, `powerup` |
| Trim cycles, reference 8 uA and 12 uA (`trim_cycles`) | four corners | 8 | 64 at most | extracted core, `trim` |
| at_limit low, reference 8 uA and 12 uA (`trim_limit_clear`) | four corners | low | low | extracted core, `trim` |
| at_limit high with no bias current (`trim_limit_no_bias`) | tt | high, code 31 | high | extracted core, `trim` |
| Search clock margin over dec (`sar_clock_margin`) | four corners | 1.29 to 2.99 ns | 1.2 ns at least | schematic, `sarclk` |
| Code for 10 ns ramp delay (`core_trim_range`) | four corners | 9.86 to 18.62 | 2 to 29 | extracted core, `core` (ss_hot) and `signoff/dtcore.toml` |
| Ramp delay monotonic in code (`core_monotonic`) | four corners | yes | | extracted core, `core` (ss_hot) and `signoff/dtcore.toml` |
| Requests settle after PWM pulses (`edge_settled`) | four corners | yes | | extracted core, `edge` |
| Requests never high together (`edge_no_overlap`) | four corners | never | | extracted core, `edge` |
| Start delay, clock against PWM (`edge_start_skew`) | four corners | 0.024 to 0.059 ns | -0.2 to 0.2 ns | extracted core, `edge` |
| Ready after ramp reset (`edge_ready_margin`) | four corners | 2.91 to 5.52 ns | 0.5 ns at least | extracted core, `edge` |
| q delay minus decision capture (`edge_setup_skew`) | four corners | 0.039 to 0.126 ns | -0.2 to 0.2 ns | extracted core, `edge` |
| Turn-on minus turn-off delay (`chain_skew`) | four corners | -0.023 to 0.067 ns | -0.4 to 0.4 ns | schematic, `chain` |
| Lowest shifter node (`chain_lowest`) | four corners | -0.26 to -0.09 V | -0.3 V at least | schematic, `chain` |
| Shifter flips at 3.6 V (`chain_flip_3v6`) | ss_cold, vddh 3.6 V | yes | | schematic, `chain` |
| Outputs low during supply ramp (`startup_outputs_low`) | four corners | yes | | schematic, `startup` |
| Core alone: code for 10 ns, monotonic | tt, ss_cold, ff_cold | 9.86 to 18.62, yes | 2 to 29 | extracted layout, `signoff/dtcore.toml` |
| Core layout: DRC, LVS, own rules | | clean, match, 0 violations | | extracted core, `make layout lvs` |
| Trimmed code at the extreme pairings | 1.32 V, worst passives, 8 uA and 1.08 V, best passives, 12 uA, at -40 and 125 C | 23 to 26 and 7 to 11 | 2 to 29 | extracted core, `make crossings` |
| Dead-time jitter, estimate | four corners | 9.3 to 12.6 ps rms | | schematic with wire loads, `make noise` |

Of the rows named in parentheses, `model_agreement`, `yield`, `logic_bench` and the flow rows are the specification's and the others are the project's own. The outcal table of the sign-off tool reads "met on the schematic" for these rows, because every bench also holds schematic cells. The tool's notes list the cells that were simulated from their SPICE netlist, and `dtcore` is never among them.

The runs outside CI are recorded under `results/`, and every one of them ran on this revision of the core. `make model` ran the model bench at the four corners (`results/model.md`, parameters in `results/model/`): the same trimmed codes as the transistors except at ss_cold (21 against 22), errors of 0.017 to 0.172 ns and 100 % yield. `make mc SEEDS=30` ran `whole` at ss_cold with seeds 1 to 30 (`results/mc_extracted.md`): every draw works and flips, with codes 20 to 24 and dead times of 10.10 to 10.35 ns. `make noise` gave the jitter estimate (`results/noise.md`), 9.3 to 12.6 ps rms. `make sweep` recorded from the model the yield and trimmed code at every corner, the dead time against the clock's high time, and the dead time when the supply or the temperature moves after the trim (`results/sweep.md`), and checked the supply drift on transistors at tt (`results/drift_check.md`). `make crossings` ran `core`, `chain`, `startup`, `edge` and `trim` at 19 crossings of process, supply, temperature, passives and bias reference, among them the pairings that need the most and the fewest units (`results/crossings_extracted.md`). Every figure met its row except the lowest shifter node at ss, -40 C, 1.08 V core and 3.6 V driver (-0.39 V against -0.3 V), which stands in `signoff/pending`. The trimmed code lay between 7 (ff, 1.08 V, best passives, 12 uA) and 26 (ss, 1.32 V, 125 C, worst passives, 8 uA), and the bias reference pin stayed at 0.369 V or more. With the supply share the most units are needed at 1.08 V, which the crossings do not hold: the `trim` bench at ss, 1.08 V, worst passives and 8 uA gave code 27 at -40 C and at 125 C, two codes inside the end (`tclsh scripts/sim.tcl --core extracted --res wcs --cap wcs --param iref=8u tb/trim.sp ss 1.08 TEMP`).

The drift mend was sized on the `core` testbench at 1.08 and 1.32 V and checked with the `supply` drift cases, whose runs are named in `doc/failures/supply-drift.md` and `doc/failures/supply-share-filter-lag.md`. The power-up hold was found with the `powerup` bench at holds of 5 to 8 us (`doc/failures/powerup-bias-settling.md`).

The CI run of this revision (`.ci/run` on a clean clone with an empty HOME and nothing else running, 8 cores, exit 0 with 76 tests passed, `signoff/dtcore.toml` ending SIGNOFF PASS and `signoff/outcal.toml` ending SIGNOFF OPEN on the one row in `signoff/pending`) took 155.5 CPU-minutes (user and system time of all its processes) and 27.0 minutes of wall time, against a budget of 120 CPU-minutes. The budget is not met as measured, and the miss stands in `signoff/pending`. The machine ran much slower than in the CI run of the previous revision, which took 145.5 CPU-minutes: the `core` testbench of `signoff/dtcore.toml`, the same deck on the same extracted core in both runs, took 67 to 90 s a corner against 51 to 54 s, a factor of about 1.5. Scaled by that factor, this run would have taken about 104 CPU-minutes on the machine of the previous one, and the cuts of this revision come to about 30 % of the CPU time. A run of the same benches an hour earlier on the same machine took 148.6 CPU-minutes and 25.6 minutes. The simulations took 149 of the 155.5 minutes, each bench the sum of its runs' wall times with eight runs at a time: `whole` 57 (38 runs of 72 to 106 s: four corners, 30 mismatch draws, four corners at a 2.7 V driver supply), `supply` 26, `edge` 23, `model` 17 (of which its own four whole-circuit runs 5.4), `trim` 10, `core` 9 (with the planted fault of the core), `powerup` 6 and the short benches 2. The cuts, and the settings that were tried and not taken because they moved the figures, are recorded in `doc/failures/ci-cpu-budget.md`.

The wall time of each testbench run at the typical corner in this CI run, eight runs at a time with one ngspice thread each, is listed below. `whole`, `trim`, `supply` and `powerup` run at ngspice's default trtol of 7, which XSPICE otherwise cuts to 1 in a deck that holds the search block (`doc/failures/whole-coarse-step.md`).

| Testbench | What it runs | Wall time |
|---|---|---|
| `edge` | edge logic on the core, trim phase and PWM pulse sweep, 1.76 us | 331 s |
| `supply` | whole circuit: trim at one end of the supply range, a quiet rise and fall, a step to the other end with edges up to 1 us after it (cases 1 and 2, 1.29 us), or three trims and PWM under ripple (case 3, 1.47 us) | 128 to 140 s (cases 1 and 2), 325 s (case 3) |
| `model` | `tclsh model/bench.tcl` at tt: block runs of the fit, 16 mismatch runs, the model with 2000 draws, one whole-circuit run of 0.25 us | 259 s |
| `powerup` | whole circuit twice: a trim from a settled bias, and one after the supplies and reference ramp up from zero, each released at 8 us (ss_cold and ff_cold, no tt run) | 163 to 175 s |
| `whole` | reset, trim, one 50 ns PWM pulse, 0.25 us | 86 s |
| `trim` | reset and trim of the whole circuit, 0.175 us | 69 to 74 s |
| `core` | ramp delay at all 32 codes, 40 ns a code (`signoff/dtcore.toml`; `signoff/outcal.toml` runs it at ss_hot only, 65 s) | 67 s |
| `flow` | `flow/run.sh`, the OpenROAD flow on 2 threads, timing at three corners and the kit's DRC | 139 s |
| `logic` | `tb/logic/run.sh`, both logic testbenches in Icarus | 25 s |
| `startup` | supply ramp and dip with the driver supply up | 10 s |
| `chain` | each output channel alone | 5 s |
| `sarclk` | search clock against dec | 5 s |
| `noise` | `.noise` of the comparator, divider, ramp node and ramp current, outside CI | about 45 s a corner |

## 3 Use

Two commands set up and run a fresh machine of this project's kind (Debian with the chip tools, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command):

```
make sim CORNER=tt     # the whole circuit: reset, trim, one PWM pulse
make test              # tests of the measurements, the runner, the netlists and the layout rules
```

`make sim CORNER=ss VDD=1.08 TEMP=-40` runs the same bench at another process corner, supply and temperature. `CORNER` is a process of the kit (tt, ss, ff, sf, fs) or a corner of the specification (tt, ss_hot, ss_cold, ff_cold), and `VDDH` sets the driver supply. A corner, supply or temperature outside the kit and the specification stops with a message. `BENCH=core`, `chain`, `edge`, `startup` or `trim` runs a block bench instead. `make sim` simulates the extracted core where `make lvs` has built it from the present layout script, and the schematic core with the wire loads of the last extraction (`design/dtcore_loads.txt`) otherwise, and prints which one it ran. `--core schematic` or `--core extracted` on `tclsh scripts/sim.tcl` chooses the view. At tt the extracted core trimmed to code 15 with dead times of 10.17 and 10.16 ns (CI run), and the schematic core with the wire loads of this revision's extraction to code 16 with 10.10 and 10.09 ns (`tclsh scripts/sim.tcl --core schematic tb/whole.sp tt`, the view that `make sim` runs where no extraction is built), so the two views lie one code apart.

The layout and the runs outside CI have targets of their own, listed below.

| Target | What it does |
|---|---|
| `make layout` | draws `dtcore` with `layout/dtcore.tcl` in Magic, adds EXTBlock over the rppd bodies, runs the kit's KLayout DRC deck on one thread and the project's own rule script `layout/rules.drc` (LU.b and the spacing beside wide lines) |
| `make lvs` | matches layout and schematic, writes the capacitance-only extracted netlist `build/extracted/dtcore.spice` (`signoff extract signoff/dtcore.toml dtcore`) and the copy that the benches simulate, `build/extracted/dtcore_sim.spice`, without the MOS whose four terminals sit on one rail |
| `make pex` | runs the `core` bench on the extracted netlist |
| `make loads` | rewrites the wire-load table of the schematic view, `design/dtcore_loads.txt`, from a fresh extraction |
| `make mc SEEDS=30` | runs `whole` on the extracted core at ss, 1.08 V, -40 C with seeds 1 to 30, `JOBS` runs side by side, into `results/mc_extracted.md` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, into `results/crossings_extracted.md` |
| `make plot` | writes the layout picture `doc/dtcore_layout.png` |
| `make model JOBS=4` | fits the model at every corner from block runs on the extracted core, trims it, runs 2000 mismatch draws and compares it with a whole-circuit run, into `results/model.md` and `results/model/CORNER.params` |
| `make sweep JOBS=3` | from the model, yield and trimmed code at the corners, dead time against the clock's high time and after a supply or temperature change, into `results/sweep.md` and `results/drift_*.dat`, then the transistor check of the supply drift at tt, into `results/drift_check.md` |
| `make noise` | the dead-time jitter estimate from `.noise` of the comparator, the vref divider and the ramp reset at the four corners, into `results/noise.md` |
| `make logic` | the logic testbenches of `cal_sar` in Icarus against the model at every corner, and the reset test |
| `make flow` | `cal_sar` through the kit's OpenROAD flow, timed at the slow and fast corners with a 5 % derate, with the kit's KLayout DRC on its GDS and the power at 50 MHz with the typical library |
| `make plots` | the datasheet plots `doc/ramp_delay.png`, `doc/output_edges.png`, `doc/dead_time.png` and `doc/drift.png`, from their own runs on the extracted core, the values of the last sign-off run and the sweep files |

`.ci/run` installs the Debian packages that the build uses, builds the netlists, the Verilator model, the core layout and its extraction from source, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## 4 Sign-off

The project needs the machine's `signoff` command, which judges every row of the specification from the project's benches (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items that stand in `signoff/pending`, the one list of what is not met or not built yet, which CI prints.

There are two configurations. `signoff/dtcore.toml` (kind analog) holds the drawn core alone: DRC with the kit's deck, LVS, extraction, the `core` rows at tt, ss_cold and ff_cold on the extracted netlist, and two planted faults (a binary group drawn and entered with 6 units instead of 8, caught by `core_monotonic`, and base units drawn without their gate stub to vbc, caught by LVS). `signoff/outcal.toml` (kind models) holds every row of the specification and the project's own rows, and gives `dtcore` its layout, so each bench simulates the extracted core with the other cells from their schematics. Both configurations name the copy of the extraction without the shorted dummies as the netlist to simulate (`extracted`), which the tool matches against the schematic too. `make lvs` extracts with that name left empty (`-D simulated=`) and then writes the copy. Its table therefore reads "met on the schematic" for rows whose bench also holds schematic cells. Three of its benches are commands. `model` (`tclsh model/bench.tcl`) fits the model from its own block runs at each corner, compares its trimmed dead time with its own whole-circuit run and runs 2000 draws. `logic` (`tb/logic/run.sh`) runs the logic testbenches and `flow` (`flow/run.sh`) the OpenROAD flow, once each, since no process corner bears on them. The `supply` bench steps and ripples the core supply of the whole circuit (section 2), `powerup` ramps the supplies and the reference from zero and trims after the 8 us reset hold, and `trim` also prints the level of the bias reference pin and `at_limit`. Every bench feeds the bias reference pin from a cascoded sink of the kit's NMOS with 2 pF of pin capacitance (`tb/iref_sink.inc`). Its planted faults are the reset-side pull-down of the level shifter entered with one finger instead of two, caught by `chain_skew`, which moves the channel delays that the model takes from `chain`, and `done` raised one cycle early in `cal_sar`, caught by `logic_bench`. Density and antenna rules are not run on the core.

## 5 Files

The sources are arranged as listed below.

| Path | Contents |
|---|---|
| `design/*.sch`, `*.sym` | xschem leaf cells, the size of each device with its reason beside it |
| `design/dt_edge.spice`, `dt_sarclk.spice`, `outcal.spice` | hand-written edge logic, search clock delay and top level |
| `design/dtcore_loads.txt` | net capacitances of the last extraction for the schematic view of the core, written by `make loads` (`scripts/loads.tcl`) |
| `layout/` | Magic script of the core, EXTBlock step, own rule script, layout picture script |
| `rtl/` | SystemVerilog calibration search and its d_cosim wrapper |
| `model/` | real-number model `dt_model.sv`, its trim testbench, block decks of the fit, the model bench and the sweep script |
| `flow/` | configuration, constraints and script of the OpenROAD flow of `cal_sar` |
| `tb/` | ngspice testbenches, the shared measurement includes `measure.inc` and `dead_times.inc`, the bias sink `iref_sink.inc`, and the logic testbenches in `tb/logic/` |
| `scripts/` | simulation runner and its choice of core view, the simulated copy of the core's extraction without its shorted dummies, the batch runner of `make mc` and `make crossings`, the wire-load, noise and plot scripts |
| `results/` | recorded results of the model, sweep, mismatch, crossing and noise runs |
| `tests/` | tests of the measurements, runner, model, netlists and layout rules, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the copy of the locked limits, the pending list |
| `doc/` | datasheet, design review table, notes on design failures, plots and their gnuplot scripts |
