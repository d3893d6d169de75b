* noise: comparator and reference noise at the trip point, jitter estimate
* ----------------------------------------------------------------------------
* noise.sp    comparator noise at trip, dead-time jitter estimate
* ----------------------------------------------------------------------------

.include ../build/netlist/dtcore.spice

.param vdd=1.2 vddh=3.3 iref=10u
.csparam vdd_level={vdd}
.option method=gear

* KLU returns no noise, so the sparse solver is used
.option sparse

* ----------------------------------------------------------------------------
* Bias, reference divider and comparator
* ----------------------------------------------------------------------------

* The mirror takes an ideal reference behind 20 Mohm, so the noise of the
* bench sink is left out. The ramp cell is released (start high) and its
* node is driven by Vramp, which stands for the ramp at the crossing.
Vdd      vdd    0     {vdd}
Iref     iref   0     {iref}
Rref     iref   0     20meg
Cref     iref   0     2p
Vstart   start  0     {vdd}
Vramp    ramp   0     dc 0.3 ac 1

Xmirror  vdd 0 iref vbp vbc dt_mirror
Xramp    vdd 0 start ramp vref dt_ramp
Xcomp    vdd 0 ramp vref vbp trip dt_comp
Cnext    trip   0     3f

* The same comparator against a noiseless source at vref, to split the
* divider's share from the comparator's
Vcopy    vref_c 0     dc 0.3
Xcopy    vdd 0 ramp vref_c vbp trip_c dt_comp
Cnextc   trip_c 0     3f

* A second ramp cell held in reset, whose capacitor keeps the switch's
* noise (kT/C) when the reset opens at the start of the ramp
Vstop    stop   0     0
Xheld    vdd 0 stop ramp_held vref_held dt_ramp

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Trip point
* ----------------------------------------------------------------------------

* The input is set where the second stage sits at mid-supply, the point of
* highest gain that the ramp passes through. Each analysis opens a plot of
* its own, so figures are carried from plot to plot in variables.
op
let v_ref = v(vref)
set v_ref = "$&v_ref"
alter vcopy dc = $v_ref
dc vramp 0.2 0.4 0.05m
let v_trip = -1
meas dc v_trip when v(xcomp.second)=$&vdd_level/2 cross=1
set v_trip = "$&v_trip"
alter vramp dc = $v_trip

* gain of the first stage at 1 kHz, from the ramp
ac lin 1 1k 1k
let gain_copy = abs(v(xcopy.first))
let offset_mv = 1000 * ($v_trip - $v_ref)
set gain_copy = "$&gain_copy"
set offset_mv = "$&offset_mv"

* ----------------------------------------------------------------------------
* Noise, 1 kHz to 10 GHz
* ----------------------------------------------------------------------------

* The comparator's own noise is its first stage's output noise against a
* noiseless vref, input-referred by the gain at 1 kHz. The divider's noise
* adds at the other input as it stands on vref, and the ramp starts from
* the reset switch's noise on its capacitor. The band starts at 1 kHz, so
* noise slower than a millisecond after the trim counts as drift.
noise v(xcopy.first) vramp dec 20 1k 10g
let comparator_uv = 1e6 * onoise_total / $gain_copy
set comparator_uv = "$&comparator_uv"

noise v(vref) vramp dec 20 1k 10g
let divider_uv = 1e6 * onoise_total
set divider_uv = "$&divider_uv"

noise v(ramp_held) vramp dec 20 1k 10g
let reset_uv = 1e6 * onoise_total
set reset_uv = "$&reset_uv"

* ----------------------------------------------------------------------------
* Jitter
* ----------------------------------------------------------------------------

* The ramp crosses vref after about 9 ns of ramp time, so its slope at the
* crossing is vref over that time.
let total_uv = sqrt($comparator_uv^2 + $divider_uv^2 + $reset_uv^2)
let slope_mv_ns = 1000 * $v_ref / 9
let jitter_ps = total_uv / slope_mv_ns

echo "noise_offset_mv = $offset_mv"
echo "noise_gain = $gain_copy"
echo "noise_total_uv = $&total_uv"
echo "noise_comparator_uv = $comparator_uv"
echo "noise_divider_uv = $divider_uv"
echo "noise_reset_uv = $reset_uv"
echo "noise_slope_mv_ns = $&slope_mv_ns"
echo "jitter_ps = $&jitter_ps"
.endc

.end
