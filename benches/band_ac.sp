Band selection through the LNA, the band switches and the resonators
* ----------------------------------------------------------------------------
* band_ac.sp   Path gain, match, noise and isolation in both bands
* ----------------------------------------------------------------------------
.include cells/lna.spice
.include cells/resonator.spice
.include cells/resonator_low.spice

.param code  = 14
.param bandv = 0

* ----------------------------------------------------------------------------
* Supplies, bias and tuning word
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ven   en_s 0 {vdd}
Ren   en_s en 1k
Xbias en ibias pchg bias_ok vdd 0 bias_ref
Cok   bias_ok 0 5f
Vband band 0 {bandv * vdd}

Vt4 tune4 0 {floor(code / 16) * vdd}
Vt3 tune3 0 {(floor(code / 8) - 2 * floor(code / 16)) * vdd}
Vt2 tune2 0 {(floor(code / 4) - 2 * floor(code / 8)) * vdd}
Vt1 tune1 0 {(floor(code / 2) - 2 * floor(code / 4)) * vdd}
Vt0 tune0 0 {(code - 2 * floor(code / 2)) * vdd}
Xdac tune4 tune3 tune2 tune1 tune0 en vtune vlev1 vlev2 vlev3 vlev4 vlev5 vdd 0 tune_dac

* ----------------------------------------------------------------------------
* Signal path, noiseless 50 ohm source and load
* ----------------------------------------------------------------------------
Vrf     rf_src 0 dc 0 ac 1
Rsource rf_src rf_in  50 noisy=0
Rload   rf_out 0      50 noisy=0

Xlna rf_in lna_out ibias pchg band vdd 0 lna
Xsw  lna_out high_in high_out low_in low_out rf_out band vdd 0 band_switch
Xres high_in high_out vtune vlev1 vlev2 vlev3 vlev4 vlev5 0 resonator
Xlow low_in  low_out  vtune vlev1 vlev2 vlev3 vlev4 vlev5 0 resonator_low

.control
set num_threads=1

* ----------------------------------------------------------------------------
* band low, 2.4 GHz resonator
* ----------------------------------------------------------------------------
op
ac lin 451 2.0e9 2.9e9
let s21 = db(2 * v(rf_out))
let s11 = db(2 * v(rf_in) - 1)
let iso = db(v(high_in) / v(low_in))
meas ac s21_peak_db max s21
let edge = s21_peak_db - 3
meas ac f_lower when s21=edge rise=1
meas ac f_upper when s21=edge fall=last
let centre_ghz = 0.5e-9 * (f_lower + f_upper)
let centre = 1e9 * centre_ghz
let below = centre - 70e6
let above = centre + 70e6
let near_below = centre - 1e6
let near_above = centre + 1e6
meas ac s21_db find s21 at=$&centre
meas ac s11_db max s11 from=$&below to=$&above
meas ac isolation_db find iso at=$&centre
print centre_ghz
noise v(rf_out) vrf lin 3 $&near_below $&near_above
setplot previous
let nf_db = 10 * log10(1 + inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db

* ----------------------------------------------------------------------------
* band high, telemetry-band resonator at the same code
* ----------------------------------------------------------------------------
alterparam bandv = 1
reset
op
ac lin 141 1.34e9 1.48e9
let s21 = db(2 * v(rf_out))
let s11 = db(2 * v(rf_in) - 1)
let iso = db(v(low_in) / v(high_in))
meas ac s21_db_low find s21 at=1.41e9
meas ac s21_1340_db_low find s21 at=1.34e9
meas ac s21_1480_db_low find s21 at=1.48e9
meas ac s11_db_low max s11
meas ac isolation_db_low find iso at=1.41e9
noise v(rf_out) vrf lin 3 1.409e9 1.411e9
setplot previous
let nf_db_low = 10 * log10(1 + inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db_low
.endc
.end
