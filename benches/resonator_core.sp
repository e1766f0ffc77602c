Resonator passband at the middle tuning code
* ----------------------------------------------------------------------------
* resonator_core.sp   Resonator passband at the middle tuning code
* ----------------------------------------------------------------------------
.include cells/resonator.spice

* ----------------------------------------------------------------------------
* Tune and level feeds
* ----------------------------------------------------------------------------
* Code 16 takes node 29 of the 48-unit string. The levels sit on nodes 3, 8,
* 13, 18 and 23, and each source resistance is about that of its DAC tap.
Vtune  tune_s  0  {29 / 48 * vdd}
Rtune  tune_s  vtune  2k
Vlev1  lev1_s  0  {3 / 48 * vdd}
Rlev1  lev1_s  vlev1  1k
Vlev2  lev2_s  0  {8 / 48 * vdd}
Rlev2  lev2_s  vlev2  1k
Vlev3  lev3_s  0  {13 / 48 * vdd}
Rlev3  lev3_s  vlev3  1k
Vlev4  lev4_s  0  {18 / 48 * vdd}
Rlev4  lev4_s  vlev4  1k
Vlev5  lev5_s  0  {23 / 48 * vdd}
Rlev5  lev5_s  vlev5  1k

* ----------------------------------------------------------------------------
* Device and 50 ohm ports
* ----------------------------------------------------------------------------
* The 2 V source makes v(rf_out) equal to S21.
Xdut   res_in rf_out vtune vlev1 vlev2 vlev3 vlev4 vlev5 0  resonator
Vsrc   src     0       dc 0 ac 2
Rsrc   src     res_in  50
Rload  rf_out  0       50

.control
set num_threads=1
ac lin 1101 1.9e9 3.0e9
let gain = db(v(rf_out))

* passband edges 3 dB under the peak
meas ac peak_db max gain
let edge = peak_db - 3
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=last
let centre = (f_low + f_high) / 2
meas ac centre_db find gain at=$&centre

let centre_ghz = centre / 1e9
let loss_db = -centre_db
let bw_pct = 100 * (f_high - f_low) / centre
print centre_ghz loss_db bw_pct
.endc
.end
