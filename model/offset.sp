* offset: static trip level of the dead-time comparator against vref
* ----------------------------------------------------------------------------
* offset.sp    comparator trip level, one mismatch draw a run
* ----------------------------------------------------------------------------

.include ../build/netlist/dtcore.spice

.param vdd=1.2 vddh=3.3
.csparam vdd_level={vdd}
.option method=gear

Vdd    vdd   0  {vdd}
.param iref=10u
.include ../tb/iref_sink.inc
Vstart start 0  {vdd}
Vramp  ramp  0  0
Vcode4 code4 0  {vdd}
Vcode3 code3 0  0
Vcode2 code2 0  0
Vcode1 code1 0  0
Vcode0 code0 0  0

Xdut   vdd 0 iref 0 vdd start code4 code3 code2 code1 code0 ramp trip dtcore
Ctrip  trip  0  3f

.control
set num_threads=1

* The ramp pin is swept through vref in 0.2 mV steps. The spread of the
* trip level over the draws holds the divider's mismatch as well.
op
let vref = v(xdut.vref)
let from = vref - 0.04
let to = vref + 0.04
set vref_op = "$&vref"
dc vramp $&from $&to 0.2m
let half = vdd_level / 2
let level = -1
meas dc level when v(trip)=$&half rise=1
echo "offset $&level $vref_op"
.endc

.end
