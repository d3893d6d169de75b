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

Xmirror  vdd 0 bias 0 vbp vbc dt_mirror
Xramp    vdd 0 start ramp vref dt_ramp
Xcomp    vdd 0 ramp vref vbp trip dt_comp
Cnext    trip   0     3f

* The same comparator against a noiseless source at vref, to split the
* divider's share from the comparator's
Vcopy    vref_c 0     dc 0.3
Xcopy    vdd 0 ramp vref_c vbp trip_c dt_comp
Cnextc   trip_c 0     3f

* vref capacitance probe, for the divider's kT/C
Vprobe   probe_ramp 0 dc 0.15
Iprobe   0 probe_vref dc 0 ac 1
Xprobe   vdd 0 start probe_ramp probe_vref dt_ramp

* temperature in kelvin, for kT
Bkelvin  kelvin 0     v = temper + 273.15

* ----------------------------------------------------------------------------
* Ramp current
* ----------------------------------------------------------------------------

* The whole core at the trimmed code, fed by the bench sink on its iref pin,
* with the ramp released and held by Vcharge. The current through Vcharge is
* the DAC current into the ramp capacitor, and Hcharge gives it as a voltage
* of 1 V per A, since .noise takes only a voltage as its output.
Vcode4   code4  0     {vdd * floor(code / 16)}
Vcode3   code3  0     {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vcode2   code2  0     {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode1   code1  0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode0   code0  0     {vdd * (code - 2 * floor(code / 2))}

Xcore    vdd 0 iref 0 0 start code4 code3 code2 code1 code0 core_ramp core_trip dtcore
Vcharge  core_ramp 0  dc 0.15 ac 1
Hcharge  charge 0     Vcharge 1

* The same core on a noiseless reference, to split the sink's share of vbp.
* Rquiet is there for the operating point, which stalls without it, and is
* made noiseless.
Iquiet   quiet_iref 0 {iref}
Rquiet   quiet_iref 0 20meg noisy=0
Cquiet   quiet_iref 0 2p
Xquiet   vdd 0 quiet_iref 0 0 start code4 code3 code2 code1 code0 quiet_ramp quiet_trip dtcore
Vquiet   quiet_ramp 0 dc 0.15 ac 1

* one DAC unit on noiseless copies of vbp and vbc
Vunit_vbp unit_vbp 0  dc 0.65 ac 1
Vunit_vbc unit_vbc 0  dc 0.2
Vunit    unit_out 0   dc 0.15
Xunit    vdd unit_vbp unit_vbc unit_vbc vdd unit_out 0 dt_dac_unit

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

* Every point of the sweep solves both cores as well, so a coarse sweep
* finds the crossing and a fine one around it places it.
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

* ----------------------------------------------------------------------------
* Ramp current, gains and ramp time
* ----------------------------------------------------------------------------

* ramps held halfway to the trip point, unit on the core's rails
let v_half = $v_trip / 2
set v_half = "$&v_half"
alter vcharge dc = $v_half
alter vquiet dc = $v_half
alter vunit dc = $v_half
op
let v_bp = v(xcore.vbp)
let v_bc = v(xcore.vbc)
let current_ua = 1e6 * i(vcharge)
let kelvin = v(kelvin)
set kelvin = "$&kelvin"
set v_bp = "$&v_bp"
set v_bc = "$&v_bc"
set current_ua = "$&current_ua"
alter vunit_vbp dc = $v_bp
alter vunit_vbc dc = $v_bc
op
let unit_ua = 1e6 * i(vunit)
set unit_ua = "$&unit_ua"

* gains at 1 kHz, of the first stage from the ramp and of the unit from vbp
ac lin 1 1k 1k
let gain_copy = abs(v(xcopy.first))
let unit_gain = 1e6 * abs(i(vunit)) / $unit_ua
let offset_mv = 1000 * ($v_trip - $v_ref)
set gain_copy = "$&gain_copy"
set unit_gain = "$&unit_gain"
set offset_mv = "$&offset_mv"

* The ramp time runs from release to the crossing, the ramp's capacitance
* times the trip level over the DAC current. The capacitance is taken at
* 1 MHz, where the DAC's output conductance is negligible beside it.
ac lin 1 1meg 1meg
let ramp_ff = -1e15 * imag(i(vcharge)) / (2 * pi * 1meg)
set ramp_ff = "$&ramp_ff"
let ramp_ns = $ramp_ff * $v_trip / $current_ua
set ramp_ns = "$&ramp_ns"
let vref_ff = 1e15 * imag(1 / v(probe_vref)) / (2 * pi * 1meg)
let divider_ktc_uv = 1e6 * sqrt(1.380649e-23 * $kelvin / (vref_ff * 1e-15))
set divider_ktc_uv = "$&divider_ktc_uv"

* The ramp starts from the noise that the reset switch leaves on the whole
* ramp node when it opens. That is kT/C of all bands, so it is computed
* rather than integrated, and it is fresh at every ramp.
let reset_uv = 1e6 * sqrt(1.380649e-23 * $kelvin / ($ramp_ff * 1e-15))
set reset_uv = "$&reset_uv"

* ----------------------------------------------------------------------------
* Noise
* ----------------------------------------------------------------------------

* Every band runs from 1 kHz to 10 GHz, so noise slower than a millisecond
* counts as drift after the trim. The analyses start at 1 Hz only for the
* figure with a band down to 1 Hz.
set points = 100
let band_index = 3 * $points
set band_index = "$&band_index"

* window of a ramp that averages its current over T
define window(x) (sin(x) / x)^2

* comparator against a noiseless vref, input-referred by the gain at 1 kHz
noise v(xcopy.first) vramp dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2)
let comparator_uv = 1e6 * sqrt(total[length(total) - 1] - total[$band_index]) / $gain_copy
let comparator_wide_uv = 1e6 * sqrt(total[length(total) - 1]) / $gain_copy
set comparator_uv = "$&comparator_uv"
set comparator_wide_uv = "$&comparator_wide_uv"

* divider
noise v(vref) vramp dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2)
let divider_uv = 1e6 * sqrt(total[length(total) - 1] - total[$band_index])
let divider_wide_uv = 1e6 * sqrt(total[length(total) - 1])
set divider_uv = "$&divider_uv"
set divider_wide_uv = "$&divider_wide_uv"

* ramp current, in ppm of the DAC current
noise v(charge) vcharge dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2 * window(pi * frequency * $ramp_ns * 1n))
let current_ppm = 1e12 * sqrt(total[length(total) - 1] - total[$band_index]) / $current_ua
let current_wide_ppm = 1e12 * sqrt(total[length(total) - 1]) / $current_ua
let density_1k_pa = 1e12 * onoise_spectrum[$band_index]
let density_10meg_pa = 1e12 * onoise_spectrum[$band_index + 4 * $points]
set current_ppm = "$&current_ppm"
set current_wide_ppm = "$&current_wide_ppm"
set density_1k_pa = "$&density_1k_pa"
set density_10meg_pa = "$&density_10meg_pa"

* vbp's share of it, with and without the sink's noise
noise v(xcore.vbp) vcharge dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2)
let vbp_uv = 1e6 * sqrt(total[length(total) - 1] - total[$band_index])
let total = integ(onoise_spectrum^2 * window(pi * frequency * $ramp_ns * 1n))
let vbp_ppm = $unit_gain * 1e6 * sqrt(total[length(total) - 1] - total[$band_index])
set vbp_uv = "$&vbp_uv"
set vbp_ppm = "$&vbp_ppm"

noise v(xquiet.vbp) vquiet dec $points 1 10g
setplot previous
let total = integ(onoise_spectrum^2 * window(pi * frequency * $ramp_ns * 1n))
let quiet_ppm = $unit_gain * 1e6 * sqrt(total[length(total) - 1] - total[$band_index])
set quiet_ppm = "$&quiet_ppm"

* ----------------------------------------------------------------------------
* Jitter
* ----------------------------------------------------------------------------

* The DAC units' share is what remains of the ramp current after vbp's, and
* the sink's share is what the sink adds to vbp.
let slope_mv_ns = 1000 * $v_trip / $ramp_ns
let comparator_ps = $comparator_uv / slope_mv_ns
let divider_ps = $divider_uv / slope_mv_ns
let reset_ps = $reset_uv / slope_mv_ns
let current_ps = 1e-3 * $ramp_ns * $current_ppm
let dac_variance = $current_ppm^2 - $vbp_ppm^2
let sink_variance = $vbp_ppm^2 - $quiet_ppm^2
let dac_ps = 1e-3 * $ramp_ns * sqrt(dac_variance * (dac_variance gt 0))
let mirror_ps = 1e-3 * $ramp_ns * $quiet_ppm
let sink_ps = 1e-3 * $ramp_ns * sqrt(sink_variance * (sink_variance gt 0))
let jitter_ps = sqrt(comparator_ps^2 + divider_ps^2 + reset_ps^2 + current_ps^2)
let wide_voltage = $comparator_wide_uv^2 + $divider_wide_uv^2 + $reset_uv^2
let jitter_from_1hz_ps = sqrt(wide_voltage / slope_mv_ns^2 + (1e-3 * $ramp_ns * $current_wide_ppm)^2)

echo "noise_offset_mv = $offset_mv"
echo "noise_gain = $gain_copy"
echo "noise_comparator_uv = $comparator_uv"
echo "noise_divider_uv = $divider_uv"
echo "noise_divider_ktc_uv = $divider_ktc_uv"
echo "noise_reset_uv = $reset_uv"
echo "noise_current_ua = $current_ua"
echo "noise_ramp_ff = $ramp_ff"
echo "noise_ramp_ns = $ramp_ns"
echo "noise_slope_mv_ns = $&slope_mv_ns"
echo "noise_unit_gain = $unit_gain"
echo "noise_vbp_uv = $vbp_uv"
echo "noise_current_ppm = $current_ppm"
echo "noise_vbp_ppm = $vbp_ppm"
echo "noise_quiet_ppm = $quiet_ppm"
echo "noise_density_1k_pa = $density_1k_pa"
echo "noise_density_10meg_pa = $density_10meg_pa"
echo "comparator_ps = $&comparator_ps"
echo "divider_ps = $&divider_ps"
echo "reset_ps = $&reset_ps"
echo "dac_ps = $&dac_ps"
echo "mirror_ps = $&mirror_ps"
echo "sink_ps = $&sink_ps"
echo "current_ps = $&current_ps"
echo "jitter_ps = $&jitter_ps"
echo "jitter_from_1hz_ps = $&jitter_from_1hz_ps"
.endc

.end
