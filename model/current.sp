* current: DAC output current of the dead-time core at fixed ramp level
* ----------------------------------------------------------------------------
* current.sp    DAC current against code and bias
* ----------------------------------------------------------------------------

.include ../build/netlist/dtcore.spice

.param vdd=1.2 vddh=3.3
.csparam vdd_level={vdd}
.option method=gear

* Start is held high, so the reset switch is open and the DAC feeds the
* ramp pin, which is held at the middle of its swing to vref. cal high
* keeps the half unit on its dump side, as in the trim search.
Vdd    vdd   0  {vdd}
.param iref=10u
.include ../tb/iref_sink.inc
Vstart start 0  {vdd}
Vcal   cal   0  {vdd}
Vramp  ramp  0  {vdd/8}
Vcode4 code4 0  0
Vcode3 code3 0  0
Vcode2 code2 0  0
Vcode1 code1 0  0
Vcode0 code0 0  0

Xdut   vdd 0 iref 0 cal start code4 code3 code2 code1 code0 ramp trip dtcore
Ctrip  trip  0  3f

.control
set num_threads=1

* current at codes 0, 8, 16, 24 and 31, in the search (cal high) and after
* it (cal low), as "current CODE SEARCH RUN"
let codes = vector(5)
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 31
let n = 0
while n lt 5
  let code = codes[n]
  let b4 = vdd_level * (floor(code / 16) % 2)
  let b3 = vdd_level * (floor(code / 8) % 2)
  let b2 = vdd_level * (floor(code / 4) % 2)
  let b1 = vdd_level * (floor(code / 2) % 2)
  let b0 = vdd_level * (code % 2)
  alter vcode4 dc = $&b4
  alter vcode3 dc = $&b3
  alter vcode2 dc = $&b2
  alter vcode1 dc = $&b1
  alter vcode0 dc = $&b0
  alter vcal dc = $&vdd_level
  op
  let search_current = i(vramp)
  set search = "$&search_current"
  alter vcal dc = 0
  op
  let run_current = i(vramp)
  echo "current $&code $search $&run_current"
  let n = n + 1
end

* bias gate against reference at code 16, for gm / Id of the unit source
alter vcal dc = $&vdd_level
alter vcode4 dc = $&vdd_level
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
op
let current = i(vramp)
let vsg = vdd_level - v(xdut.vbp)
set low = "$&current $&vsg"
alter iref dc = 10.5u
op
let current = i(vramp)
let vsg = vdd_level - v(xdut.vbp)
echo "bias $low $&current $&vsg"
.endc

.end
