* noise: comparator, reference, reset and ramp current noise, jitter estimate
* ----------------------------------------------------------------------------
* noise.sp    comparator noise at trip, dead-time jitter estimate
* ----------------------------------------------------------------------------

.include ../build/netlist/dtcore.spice
.include iref_sink.inc

.param vdd=1.2 vddh=3.3 iref=10u code=13
.csparam vdd_level={vdd}
.option method=gear

* KLU returns no noise, so the sparse solver is used
.option sparse

* ----------------------------------------------------------------------------
* Bias, reference divider and comparator
* ----------------------------------------------------------------------------

* The mirror of the comparator takes an ideal reference behind 20 Mohm. The
* ramp cell is released (start high) and its node is driven by Vramp, which
* stands for the ramp at the crossing.
Vdd      vdd    0     {vdd}
Ibias    bias   0     {iref}
Rbias    bias   0     20meg
Cbias    bias   0     2p
Vstart   start  0     {vdd}
Vramp    ramp   0     dc 0.3 ac 1

Xmirror  vdd 0 bias vbp vbc dt_mirror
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

* ----------------------------------------------------------------------------
* Ramp current
* ----------------------------------------------------------------------------

* The whole core at the trimmed code, fed by the bench sink of the iref
* pin, with its ramp released and held by Vcharge. The current through
* Vcharge is the DAC current into the ramp capacitor, and Hcharge turns it
* into a voltage (1 V per A) that .noise can take as its output.
Vcode4   code4  0     {vdd * floor(code / 16)}
Vcode3   code3  0     {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vcode2   code2  0     {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode1   code1  0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode0   code0  0     {vdd * (code - 2 * floor(code / 2))}

Xcore    vdd 0 iref start code4 code3 code2 code1 code0 core_ramp core_trip dtcore
Vcharge  core_ramp 0  dc 0.15 ac 1
Hcharge  charge 0     Vcharge 1

* The same core on a noiseless reference, to split the sink's share
Iquiet   quiet_iref 0 {iref}
Cquiet   quiet_iref 0 2p
Xquiet   vdd 0 quiet_iref start code4 code3 code2 code1 code0 quiet_ramp quiet_trip dtcore
Vquiet   quiet_ramp 0 dc 0.15 ac 1
Hquiet   quiet_charge 0 Vquiet 1

* The DAC alone on noiseless copies of vbp and vbc, to split its own share
* from that of the bias rails
Vunit_vbp unit_vbp 0  dc 0.65
Vunit_vbc unit_vbc 0  dc 0.6
Xunits   vdd 0 unit_vbp unit_vbc code4 code3 code2 code1 code0 units_ramp 0 dt_dac
Vunits   units_ramp 0 dc 0.15 ac 1
Hunits   units_charge 0 Vunits 1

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
* The sweep is coarse first and then fine around the crossing, because
* every point solves the three cores of the current runs as well.
dc vramp 0.2 0.4 1m
let v_coarse = -1
meas dc v_coarse when v(xcomp.second)=$&vdd_level/2 cross=1
let v_low = v_coarse - 2m
let v_high = v_coarse + 2m
dc vramp $&v_low $&v_high 0.05m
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
* Ramp current and time
* ----------------------------------------------------------------------------

* The ramp nodes are held halfway to the trip point, the mean level over a
* ramp, and the DAC alone gets the bias rails of the core.
let v_half = $v_trip / 2
set v_half = "$&v_half"
alter vcharge dc = $v_half
alter vquiet dc = $v_half
alter vunits dc = $v_half
op
let v_bp = v(xcore.vbp)
let v_bc = v(xcore.vbc)
let current_ua = 1e6 * i(vcharge)
let quiet_ua = 1e6 * i(vquiet)
set v_bp = "$&v_bp"
set v_bc = "$&v_bc"
set current_ua = "$&current_ua"
set quiet_ua = "$&quiet_ua"
alter vunit_vbp dc = $v_bp
alter vunit_vbc dc = $v_bc
op
let units_ua = 1e6 * i(vunits)
set units_ua = "$&units_ua"

* The ramp time runs from release to the crossing, the ramp's capacitance
* times the trip level over the DAC current. The capacitance is taken at
* 1 MHz, where the DAC's output conductance is negligible against it.
ac lin 1 1meg 1meg
let ramp_ff = -1e15 * imag(i(vcharge)) / (2 * pi * 1meg)
set ramp_ff = "$&ramp_ff"
let ramp_ns = $ramp_ff * $v_trip / $current_ua
set ramp_ns = "$&ramp_ns"

* ----------------------------------------------------------------------------
* Noise
* ----------------------------------------------------------------------------

* Every term is integrated over the same band, from 1 kHz to 10 GHz, so
* noise slower than a millisecond after the trim counts as drift. The
* analyses start at 1 Hz only to show what a band down to 1 Hz would add.
* Each spectrum is integrated cumulatively, and the band is the difference
* from the grid point at 1 kHz.
set points = 20
let band_index = 3 * $points
set band_index = "$&band_index"

* The ramp averages its current over the ramp time T, so each current
* spectrum is weighted by |sin(pi f T) / (pi f T)|^2. Above 1 / T the
* weight is the mean of its lobes, 1 / (2 (pi f T)^2), so that a grid of
* 20 points a decade need not resolve the lobes.
define window(x) (x le pi) * (sin(x) / x)^2 + (x gt pi) / (2 * x^2)

* The comparator's own noise is its first stage's output noise against a
* noiseless vref, input-referred by the gain at 1 kHz. The divider's noise
* adds at the other input as it stands on vref, and the ramp starts from
* the reset switch's noise on its capacitor.
noise v(xcopy.first) vramp dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2)
let comparator_uv = 1e6 * sqrt(total[length(total) - 1] - total[$band_index]) / $gain_copy
let comparator_wide_uv = 1e6 * sqrt(total[length(total) - 1]) / $gain_copy
set comparator_uv = "$&comparator_uv"
set comparator_wide_uv = "$&comparator_wide_uv"

noise v(vref) vramp dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2)
let divider_uv = 1e6 * sqrt(total[length(total) - 1] - total[$band_index])
let divider_wide_uv = 1e6 * sqrt(total[length(total) - 1])
set divider_uv = "$&divider_uv"
set divider_wide_uv = "$&divider_wide_uv"

noise v(ramp_held) vramp dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2)
let reset_uv = 1e6 * sqrt(total[length(total) - 1] - total[$band_index])
let reset_wide_uv = 1e6 * sqrt(total[length(total) - 1])
set reset_uv = "$&reset_uv"
set reset_wide_uv = "$&reset_wide_uv"

* The current figures are in ppm of the current that the noise rides on
noise v(charge) vcharge dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2 * window(pi * frequency * $ramp_ns * 1n))
let current_ppm = 1e12 * sqrt(total[length(total) - 1] - total[$band_index]) / $current_ua
let current_wide_ppm = 1e12 * sqrt(total[length(total) - 1]) / $current_ua
let density_1k = 1e12 * onoise_spectrum[$band_index]
let density_10meg = 1e12 * onoise_spectrum[$band_index + 4 * $points]
set current_ppm = "$&current_ppm"
set current_wide_ppm = "$&current_wide_ppm"
set density_1k = "$&density_1k"
set density_10meg = "$&density_10meg"

noise v(quiet_charge) vquiet dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2 * window(pi * frequency * $ramp_ns * 1n))
let quiet_ppm = 1e12 * sqrt(total[length(total) - 1] - total[$band_index]) / $quiet_ua
set quiet_ppm = "$&quiet_ppm"

noise v(units_charge) vunits dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2 * window(pi * frequency * $ramp_ns * 1n))
let units_ppm = 1e12 * sqrt(total[length(total) - 1] - total[$band_index]) / $units_ua
set units_ppm = "$&units_ppm"

* ----------------------------------------------------------------------------
* Jitter
* ----------------------------------------------------------------------------

* A voltage error at the crossing moves it by the error over the slope,
* and a mean current error over the ramp moves it by the ramp time times
* the relative error. The three current runs are differences of variances
* of sources that do not correlate.
let slope_mv_ns = 1000 * $v_trip / $ramp_ns
let comparator_ps = $comparator_uv / slope_mv_ns
let divider_ps = $divider_uv / slope_mv_ns
let reset_ps = $reset_uv / slope_mv_ns
let units_ps = 1e-3 * $ramp_ns * $units_ppm
let rails_var = $quiet_ppm^2 - $units_ppm^2
let sink_var = $current_ppm^2 - $quiet_ppm^2
let rails_ps = 1e-3 * $ramp_ns * sqrt(rails_var * (rails_var gt 0))
let sink_ps = 1e-3 * $ramp_ns * sqrt(sink_var * (sink_var gt 0))
let current_ps = 1e-3 * $ramp_ns * $current_ppm
let jitter_ps = sqrt(comparator_ps^2 + divider_ps^2 + reset_ps^2 + current_ps^2)
let wide_ps = sqrt(($comparator_wide_uv^2 + $divider_wide_uv^2 + $reset_wide_uv^2) / slope_mv_ns^2 + (1e-3 * $ramp_ns * $current_wide_ppm)^2)

echo "noise_offset_mv = $offset_mv"
echo "noise_gain = $gain_copy"
echo "noise_comparator_uv = $comparator_uv"
echo "noise_divider_uv = $divider_uv"
echo "noise_reset_uv = $reset_uv"
echo "noise_current_ua = $current_ua"
echo "noise_ramp_ff = $ramp_ff"
echo "noise_ramp_ns = $ramp_ns"
echo "noise_slope_mv_ns = $&slope_mv_ns"
echo "noise_current_ppm = $current_ppm"
echo "noise_quiet_ppm = $quiet_ppm"
echo "noise_units_ppm = $units_ppm"
echo "noise_density_1k_pa = $density_1k"
echo "noise_density_10meg_pa = $density_10meg"
echo "comparator_ps = $&comparator_ps"
echo "divider_ps = $&divider_ps"
echo "reset_ps = $&reset_ps"
echo "units_ps = $&units_ps"
echo "rails_ps = $&rails_ps"
echo "sink_ps = $&sink_ps"
echo "current_ps = $&current_ps"
echo "jitter_ps = $&jitter_ps"
echo "jitter_from_1hz_ps = $&wide_ps"
.endc

.end
