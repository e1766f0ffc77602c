powerdown bench: enable low with the clock running
* ----------------------------------------------------------------------------
* powerdown.sp   Supply current of the macro in power-down
* ----------------------------------------------------------------------------
.include cells/lna.spice
.include cells/resonator.spice
.include cells/resonator_low.spice
.include cells/rf_front.spice
.include cells/preselector.spice

* Supply, ports and loads
Vdd      vdd      0        {vdd}
Vrf      rf_src   0        0
Rsource  rf_src   rf_in    50
Rload    rf_out   0        50
Ven      en_src   0        0
Ren      en_src   en       1k
Vband    band_src 0        0
Rband    band_src band     1k
Cready   ready    0        5f

* Tune word 10101
Vt4      t4_src   0        {vdd}
Vt3      t3_src   0        0
Vt2      t2_src   0        {vdd}
Vt1      t1_src   0        0
Vt0      t0_src   0        {vdd}
Rt4      t4_src   tune4    1k
Rt3      t3_src   tune3    1k
Rt2      t2_src   tune2    1k
Rt1      t1_src   tune1    1k
Rt0      t0_src   tune0    1k

* 32 MHz clock with 0.3 ns edges
Vclk     clk_src  0        pulse(0 {vdd} 5n 0.3n 0.3n 15.325n 31.25n)
Rclk     clk_src  clk      100

Xdut rf_in rf_out tune4 tune3 tune2 tune1 tune0 band en clk ready vdd 0 preselector

* The operating point with band high at ss, -20 C, 1.32 V takes more than
* the default 100 Newton iterations.
.options itl1=1000

.control
set num_threads=1
tran 1n 1.5u
meas tran idd_avg avg i(vdd) from=0.5u to=1.5u
let idd_ua = -idd_avg * 1e6
print idd_ua

* telemetry band
let supply = @vdd[dc]
alter vband dc = $&supply
tran 1n 1.5u
meas tran idd_telemetry avg i(vdd) from=0.5u to=1.5u
let idd_telemetry_ua = -idd_telemetry * 1e6
print idd_telemetry_ua
.endc
.end
