# powerup: the trim ran before the bias filter had settled

## 1 Failure

With the core supply, the driver supply and the bias reference ramping up from zero between 0.1 and 1.1 us, and reset released 8 us after power-up, the trim at ss, -40 C, 1.08 V, 8 uA and worst passives ended on code 31 with `at_limit` high and dead times of 14.56 and 14.46 ns, against code 29 for a trim from a settled bias (`tb/powerup.sp` on the schematic core with wire loads, with the core's `rst` tied low in a copy of the deck). Every other bench releases reset from a settled operating point, so none had shown it.

## 2 Cause

vbp sits behind 474 kohm of rppd with 3.8 pF of MIM to vdd. At power-up the MIM holds vbp near vdd, so the DAC current stays near zero for about 2 us and then settles with about 3 us at this corner. A search that starts before then sees too little current and ends on a code that is too high, which reads as a long dead time once vbp has settled.

## 3 Fix

A transmission gate across the filter resistor (0.5/0.13 um NMOS and PMOS with an inverter, in `dt_mirror`) is closed while `rst` is high, so vbp follows the diode node during reset and the filter starts settled at the release. Minimum devices keep the charge that vbp takes at the release small, because that charge sits on vbp through the trim and leaves only with the filter's time constant. The gate is weak at ss, -40 C, where vbp is about 0.51 V below vdd and 0.57 V above vss, and vbp settles through it with about 1 us: 77, 36, 16, 5.0, 1.8, 0.63 and 0.21 mV from its final value at 2, 3, 4, 5, 6, 7 and 8 us.

## 4 Result

The table gives the trimmed code after power-up, the settled code and their difference for the reset holds that were run, bias reference 8 uA at ss_cold and 12 uA at ff_cold.

| Hold | ss_cold, schematic | ss_cold, extracted | ff_cold, schematic | ff_cold, extracted |
|---|---|---|---|---|
| 5 us | 31 / 29 / 2 | | | |
| 6 us | 30 / 29 / 1 | 29 / 27 / 2 | 8 / 8 / 0 | |
| 7 us | 29 / 29 / 0 | 28 / 27 / 1 | 8 / 8 / 0 | 8 / 8 / 0 |
| 8 us | 29 / 29 / 0 | 27 / 27 / 0 | 8 / 8 / 0 | 8 / 8 / 0 |

The reset hold is stated as 8 us, the shortest hold with no code error in either view and 2 us clear of the first that failed. The aim of 5 us was not reached: it needs a stronger switch, whose larger charge at the release would then have to be cancelled. The `powerup` rows hold the 8 us hold in CI.
