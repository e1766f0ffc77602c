Wake sequencer in d_cosim and as standard-cell transistors
* ----------------------------------------------------------------------------
* seq_cosim.sp   Wake sequencer in d_cosim and as transistors
* ----------------------------------------------------------------------------

.param period = 31.25n
.param edge   = 0.33n
.param ten    = 20n
.param tband  = 10n
.param tok    = 80n
.param toff   = 1100n

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vss  vss  0 0

* 32 MHz clock, running before en
Vclk clk_s 0 pulse(0 {vdd} 7n {edge} {edge} {period/2 - edge} {period})
Rclk clk_s clk 100
Ven  en_s  0 pwl(0 0 {ten} 0 {ten + edge} {vdd} {toff} {vdd} {toff + edge} 0)
Ren  en_s  en 100

* band changed in power-down, before the band stages have seen a clock edge
Vbd  band_s 0 pwl(0 0 {tband} 0 {tband + edge} {vdd})
Rbd  band_s band 100
Vok  ok_s  0 pwl(0 0 {tok} 0 {tok + 2n} {vdd} {toff} {vdd} {toff + 2n} 0)
Rok  ok_s  bias_ok 1k

XW1  clk     vss cparasitic c=5f
XW2  en      vss cparasitic c=5f
XW3  band    vss cparasitic c=5f
XW4  bias_ok vss cparasitic c=5f

* ----------------------------------------------------------------------------
* Gate-level netlist in Icarus
* ----------------------------------------------------------------------------
* Thresholds at mid-supply and 50 ps bridges, close to a sg13g2 gate.
.model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd}
+ rise_delay=50p fall_delay=50p)
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd}
+ t_rise=100p t_fall=100p)
.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/wake_sequencer.vvp"]

Ain  [clk en band bias_ok] [d_clk d_en d_band d_ok] to_logic
Aseq [d_clk d_en d_band d_ok] [d_ready] sequencer
Aout [d_ready] [ready_d] to_volts
XW5  ready_d vss cparasitic c=10f

* ----------------------------------------------------------------------------
* Standard-cell transistors
* ----------------------------------------------------------------------------
Xseq clk en band bias_ok ready_t vdd vss wake_sequencer
XW6  ready_t vss cparasitic c=10f

.control
set num_threads=1
save v(vdd) v(ready_d) v(ready_t) v(en) v(bias_ok)
tran 0.1n 1150n 0 0.2n

let vh     = 0.5 * vecmax(v(vdd))
let period = 31.25n
let toff   = 1100n
let tend   = 1150n

* First crossings from vectors, so that a missing edge leaves its figure
* unprinted instead of voiding the run.
let t_en = vecmin(time + tend * (1 - (v(en) gt vh)))
let t_ok = vecmin(time + tend * (1 - (v(bias_ok) gt vh)))
let t_rd = vecmin(time + tend * (1 - (v(ready_d) gt vh) * (time lt toff)))
let t_rt = vecmin(time + tend * (1 - (v(ready_t) gt vh) * (time lt toff)))
let t_fd = vecmin(time + tend * (1 - (v(ready_d) lt vh) * (time gt toff)))
let t_ft = vecmin(time + tend * (1 - (v(ready_t) lt vh) * (time gt toff)))

* ready in Icarus
if t_rd lt toff
  let ready_ns      = (t_rd - t_en) * 1e9
  let ready_periods = (t_rd - t_ok) / period
  print ready_ns ready_periods
end
if t_fd lt tend
  let fall_ns = (t_fd - toff) * 1e9
  print fall_ns
end

* ready from the transistors
if t_rt lt toff
  let ready_t_ns      = (t_rt - t_en) * 1e9
  let ready_t_periods = (t_rt - t_ok) / period
  print ready_t_ns ready_t_periods
end
if t_ft lt tend
  let fall_t_ns = (t_ft - toff) * 1e9
  print fall_t_ns
end
.endc

.end
