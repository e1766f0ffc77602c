Bias reference start-up from a forced zero state
* ----------------------------------------------------------------------------
* startup.sp   Bias reference start-up from zero
* ----------------------------------------------------------------------------

.include cells/lna.spice

.param tramp = 20u
.param toff  = 30u
.param ton   = 32u
.param tend  = 33u

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
* Slow ramp, so its C dV/dt cannot seed the loop.
Vdd   vdd  0 pwl(0 0 {tramp} {vdd})
Vss   vss  0 0
Ven   en_s 0 pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+0.5n} 0 {ton} 0 {ton+0.5n} {vdd})
Ren   en_s en 200

* ----------------------------------------------------------------------------
* Reference and its load
* ----------------------------------------------------------------------------
Xdut  en ibias_m pchg bias_ok vdd vss bias_ref

* the ammeter sits in the replica branch, which is what the LNA mirrors
Vmeas ibias_m ibias 0

* The load is the LNA itself, because its cascode gates and replica stack
* hold ibias near 0.8 V, where the output mirror has the least headroom.
Xlna  rf_in lna_out ibias pchg vss vdd vss lna
Rsrc  rf_in vss 50
Rload lna_out vss 50
XWO2  bias_ok vss cparasitic c=5f

* forced zero state of the core
.ic v(xdut.vgn)=0 v(xdut.vgp)=0 v(xdut.vcn)=0 v(xdut.deta)=0 v(xdut.detb)=0 v(xdut.tmr)=0

.control
set num_threads=1
save i(vmeas) i(vdd) v(bias_ok) v(pchg) v(vdd)
tran 0.5n 33u 0 2n

* times of the deck above
let t90    = 18u
let toff   = 30u
let ton    = 32u
let tend   = 33u
let design = 100u
let iref   = i(vmeas)
let vh     = 0.5 * vecmax(v(vdd))

* final currents
meas tran i_ramp avg iref from=28u to=30u
meas tran i_en   avg iref from=32.8u to=33u
let ramp_ok = abs(i_ramp - design) lt 0.3 * design
let en_ok   = abs(i_en - design) lt 0.3 * design

* last time outside 5 % of final
let out_ramp = abs(iref - i_ramp) gt 0.05 * i_ramp
let win_ramp = (time gt t90) * (time lt toff)
let t_ramp   = vecmax(time * out_ramp * win_ramp) - t90
let out_en   = abs(iref - i_en) gt 0.05 * i_en
let win_en   = time gt ton
let t_en     = vecmax(time * out_en * win_en) - ton
if t_ramp lt 0
  let t_ramp = 0
end
if t_en lt 0
  let t_en = 0
end
let settle = t_ramp
if t_en gt t_ramp
  let settle = t_en
end

* Edges are found from vectors, not with meas, so that a dead reference
* leaves the figure unprinted instead of voiding the run.

* bias_ok after the enable edge
let ok_rise = (v(bias_ok) gt vh) * (time gt ton)
let t_ok    = vecmin(time + tend * (1 - ok_rise))

* pre-charge pulse after the enable edge
let pch_on  = (v(pchg) gt vh) * (time gt ton)
let pch_end = (v(pchg) lt vh) * (time gt ton + 20n)
let t_pch   = vecmin(time + tend * (1 - pch_end))

* bias_ok during the ramp, once the logic has supply to mean anything
let ok_high = (v(bias_ok) gt 0.5 * v(vdd)) * (v(vdd) gt 0.45) * (time lt toff)
let t_first = vecmin(time + tend * (1 - ok_high))
let t_last  = vecmax(time * (1 - ok_high) * (v(vdd) gt 0.45) * (time lt toff))

* supply current, active and in power-down
meas tran idd_on  avg i(vdd) from=28u to=30u
meas tran idd_off avg i(vdd) from=31.5u to=32u

* figures
if ramp_ok and en_ok
  let settle_ns = settle * 1e9
  let ramp_ns   = t_ramp * 1e9
  let en_ns     = t_en * 1e9
  print settle_ns ramp_ns en_ns
end
if t_ok lt tend
  meas tran i_at_ok find iref at=t_ok
  let ok_ns    = (t_ok - ton) * 1e9
  let ok_ratio = i_at_ok / i_en
  print ok_ns ok_ratio
end
if t_first lt toff
  meas tran i_first find iref at=t_first
  meas tran v_last  find v(vdd) at=t_last
  let ok_ramp_ratio = i_first / i_ramp
  let ok_ramp_vdd   = v_last
  print ok_ramp_ratio ok_ramp_vdd
end
if vecmax(pch_on) gt 0 and t_pch lt tend
  let pchg_ns = (t_pch - ton) * 1e9
  print pchg_ns
end
let iref_ua    = i_en * 1e6
let idd_on_ua  = -idd_on * 1e6
let idd_off_ua = -idd_off * 1e6
print iref_ua idd_on_ua idd_off_ua
.endc

.end
