Bias reference supply detector on ramps and a dip
* ----------------------------------------------------------------------------
* supply.sp   Supply detector on ramps and a dip, en tied high
* ----------------------------------------------------------------------------

.include cells/lna.spice

.param tramp = 20u
.param tdip  = 30u
.param tedge = 1u
.param thold = 5u
.param vdip  = 0.7

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
Vdd   vdd  0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+tedge} {vdip}
+                {tdip+tedge+thold} {vdip} {tdip+2*tedge+thold} {vdd})
Vss   vss  0 0
Ren   vdd  en 200

* ----------------------------------------------------------------------------
* Reference and its load
* ----------------------------------------------------------------------------
Xdut  en ibias pchg bias_ok vdd vss bias_ref
Xlna  rf_in lna_out ibias pchg vss vdd vss lna
Rsrc  rf_in vss 50
Rload lna_out vss 50
XWO2  bias_ok vss cparasitic c=5f

* The detector's hysteresis snaps within a step of the slow ramp, where the
* default trapezoidal method stopped with a timestep too small.
.options method=gear

.control
set num_threads=1
save v(bias_ok) v(vdd)

* Below 0.45 V the sequencer's flip-flops cannot count, so bias_ok is only
* read above that supply.
let floor = 0.45

* ----------------------------------------------------------------------------
* 20 us ramp, then the dip
* ----------------------------------------------------------------------------
tran 2n 44u 0 10n
let vtop   = vecmax(v(vdd))
let ok     = (v(bias_ok) gt 0.5 * v(vdd)) * (v(vdd) gt floor)
let ramp   = time lt 29u
let dip    = time gt 30u
let in_dip = (time gt 31u) * (time lt 37u)

* lowest supply with bias_ok high, during the ramp and from the dip onwards
let v_ramp = vecmin(v(vdd) + 10 * (1 - ok * ramp))
let v_dip  = vecmin(v(vdd) + 10 * (1 - ok * dip))

* bias_ok high before the dip and at the end, low at the bottom of the dip
let ok_ramp = vecmax(ok * (time gt 28u) * ramp)
let low_dip = vecmax((1 - ok) * in_dip)
let ok_end  = vecmax(ok * (time gt 43.5u))

if ok_ramp gt 0 and v_ramp lt vtop
  let ramp_20us_v = v_ramp
  print ramp_20us_v
end
if ok_ramp gt 0 and low_dip gt 0 and ok_end gt 0 and v_dip lt vtop
  let dip_v = v_dip
  print dip_v
end

* hysteresis, from the two figures above
if ok_ramp gt 0 and v_ramp lt vtop and low_dip gt 0 and ok_end gt 0 and v_dip lt vtop
  let hysteresis_mv = 1000 * (v_ramp - v_dip)
  print hysteresis_mv
end

* ----------------------------------------------------------------------------
* 1 ms ramp
* ----------------------------------------------------------------------------
alterparam tramp = 1m
alterparam tdip = 2m
reset
tran 100n 1.05m 0 1u
let vtop   = vecmax(v(vdd))
let ok     = (v(bias_ok) gt 0.5 * v(vdd)) * (v(vdd) gt floor)
let v_slow = vecmin(v(vdd) + 10 * (1 - ok))
let ok_end = vecmax(ok * (time gt 1.04m))
if ok_end gt 0 and v_slow lt vtop
  let ramp_1ms_v = v_slow
  print ramp_1ms_v
end
.endc

.end
