* ramp: dead-time core delay and comparator delay at five codes
* ----------------------------------------------------------------------------
* ramp.sp    ramp delay at codes 0, 8, 16, 24 and 31
* ----------------------------------------------------------------------------

.include ../build/netlist/dtcore.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddh=3.3
.param edge=100p period=40n high=30n first=20n early=8n
.csparam vdd_level={vdd}
.csparam period={period}
.csparam first={first}
.option method=gear

* ----------------------------------------------------------------------------
* Supplies, reference, start and code
* ----------------------------------------------------------------------------

Vdd    vdd   0  {vdd}
Vlogic vlog  0  {vdd}
.param iref=10u
.include ../tb/iref_sink.inc

* One start pulse a code, 30 ns high so that code 0 trips at every corner
* and at the supply points of the sweep (ss at 1.32 V needs about 21 ns).
* Codes 0, 8, 16, 24 and 31 follow, each set 8 ns before its start edge
* while the ramp is in reset, as the trim search applies them.
Vstart sdrv  0  PULSE(0 {vdd} {first} {edge} {edge} {high-edge} {period} 5)
.param c1={first+period-early} c2={first+2*period-early} c3={first+3*period-early} c4={first+4*period-early}
Vcode4 cdrv4 0  PWL(0 0 {c2} 0 {c2+edge} {vdd})
Vcode3 cdrv3 0  PWL(0 0 {c1} 0 {c1+edge} {vdd} {c2} {vdd} {c2+edge} 0 {c3} 0 {c3+edge} {vdd})
Vcode2 cdrv2 0  PWL(0 0 {c4} 0 {c4+edge} {vdd})
Vcode1 cdrv1 0  PWL(0 0 {c4} 0 {c4+edge} {vdd})
Vcode0 cdrv0 0  PWL(0 0 {c4} 0 {c4+edge} {vdd})

Rstart sdrv  sin   500
Rcode4 cdrv4 cin4  500
Rcode3 cdrv3 cin3  500
Rcode2 cdrv2 cin2  500
Rcode1 cdrv1 cin1  500
Rcode0 cdrv0 cin0  500

Xbs    start sin   vlog 0 sg13g2_buf_2
Xbc4   code4 cin4  vlog 0 sg13g2_buf_2
Xbc3   code3 cin3  vlog 0 sg13g2_buf_2
Xbc2   code2 cin2  vlog 0 sg13g2_buf_2
Xbc1   code1 cin1  vlog 0 sg13g2_buf_2
Xbc0   code0 cin0  vlog 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Core and the inputs of the edge logic on trip
* ----------------------------------------------------------------------------

Xdut   vdd 0 iref 0 vlog start code4 code3 code2 code1 code0 ramp trip dtcore
Xload1 load1 trip vlog 0 sg13g2_inv_1
Xload2 load2 trip vlog 0 sg13g2_inv_1
Xload3 load3 trip vlog 0 sg13g2_inv_1
Xload4 load4 trip vlog 0 sg13g2_inv_1
Ctrip  trip  0  3f

.control
set num_threads=1
save v(start) v(trip) v(ramp) v(xdut.vref)
tran 20p 220n 0 100p

* start, vref crossing and trip of every cycle, as "ramp CODE START CROSS TRIP"
let half = vdd_level / 2
let vref = mean(v(xdut.vref))
let above = v(ramp) - v(xdut.vref)
let codes = vector(5)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 31
let n = 0
while n lt 5
  let t0 = first + n * period - 2n
  let t1 = t0 + period - 4n
  let t_start = -1
  let t_cross = -1
  let t_trip = -1
  meas tran t_start when v(start)=$&half rise=1 from=$&t0 to=$&t1
  meas tran t_cross when v(above)=0 rise=1 from=$&t0 to=$&t1
  meas tran t_trip  when v(trip)=$&half rise=1 from=$&t0 to=$&t1
  let code = codes[n]
  echo "ramp $&code $&t_start $&t_cross $&t_trip"
  let n = n + 1
end
echo "vref_v = $&vref"
.endc

.end
