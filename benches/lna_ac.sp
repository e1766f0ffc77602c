LNA gain, match and noise
* ----------------------------------------------------------------------------
* lna_ac.sp   LNA gain, match, noise and current
* ----------------------------------------------------------------------------
.include cells/lna.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vdd2  vdd2 0 {vdd}
Vbias vddb 0 {vdd}

* The reference resistor returns to a -1 V bench rail, so that the mirror
* gives 100 uA within a few percent at every corner.
Vneg  vneg 0 -1
Rset  pref vneg {(vdd + 1 - 0.59) / 100u}
XMP1 pref   pref vddb vddb sg13_lv_pmos w=40u l=1u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMP2 ibias  pref vddb vddb sg13_lv_pmos w=40u l=1u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMP3 ibias2 pref vddb vddb sg13_lv_pmos w=40u l=1u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.12u

* pre-charge switch, off unless the last case turns it on
.param pchg_on = 0
Vpchg pchg 0 {pchg_on * vdd}

* band select, low for 2.4 GHz until the telemetry-band case
.param band_on = 0
Vband band 0 {band_on * vdd}

* ----------------------------------------------------------------------------
* S-parameter copy
* ----------------------------------------------------------------------------
Xsp rf_in lna_out ibias pchg band vdd 0 lna
V1 rf_in   0 dc 0 ac 1 portnum 1 z0 50
V2 lna_out 0 dc 0 ac 1 portnum 2 z0 50

* ----------------------------------------------------------------------------
* Noise copy, noiseless 50 ohm source and load
* ----------------------------------------------------------------------------
Xnf nf_in nf_out ibias2 pchg band vdd2 0 lna
Vsrc  nf_src 0 dc 0 ac 1
Rsrc  nf_src nf_in  50 noisy=0
Rload nf_out 0      50 noisy=0

.control
set num_threads=1

* drain current, end of a settled transient against the operating point
tran 0.1n 600n
let idd = i(vdd)
let id_end = idd[length(idd) - 1]
set id_tran = $&id_end
op
let id_err = abs(i(vdd) / $id_tran - 1)
if id_err < 0.01
  let id_ma = -1000 * $id_tran
  print id_ma
else
  echo "operating point disagrees with the transient by $&id_err"
end

* gain and match
sp lin 29 2.29e9 2.57e9
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s22 = db(s_2_2)
meas sp s21_2360_db find s21 at=2.36e9
meas sp s21_2430_db find s21 at=2.43e9
meas sp s21_2500_db find s21 at=2.50e9
meas sp s11_2360_db find s11 at=2.36e9
meas sp s11_2430_db find s11 at=2.43e9
meas sp s11_2500_db find s11 at=2.50e9
meas sp s22_2430_db find s22 at=2.43e9
let s11_worst_db = vecmax(s11)
print s11_worst_db

* noise figure, referred to 290 K
noise v(nf_out) vsrc lin 3 2.36e9 2.50e9
setplot noise1
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_2360_db = nf[0]
let nf_2430_db = nf[1]
let nf_2500_db = nf[2]
print nf_2360_db nf_2430_db nf_2500_db

* gain with the pre-charge switch on, as during the pulse at wake-up
alterparam pchg_on = 1
reset
sp lin 1 2.43e9 2.43e9
let s21_pchg_2430_db = db(s_2_1)
print s21_pchg_2430_db

* telemetry band, band high
alterparam pchg_on = 0
alterparam band_on = 1
reset
sp lin 15 1.34e9 1.48e9
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s22 = db(s_2_2)
meas sp s21_1340_db_low find s21 at=1.34e9
meas sp s21_1410_db_low find s21 at=1.41e9
meas sp s21_1480_db_low find s21 at=1.48e9
meas sp s11_1340_db_low find s11 at=1.34e9
meas sp s11_1410_db_low find s11 at=1.41e9
meas sp s11_1480_db_low find s11 at=1.48e9
meas sp s22_1410_db_low find s22 at=1.41e9
let s11_worst_db_low = vecmax(s11)
print s11_worst_db_low

noise v(nf_out) vsrc lin 3 1.34e9 1.48e9
setplot previous
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_1340_db_low = nf[0]
let nf_1410_db_low = nf[1]
let nf_1480_db_low = nf[2]
print nf_1340_db_low nf_1410_db_low nf_1480_db_low
.endc
.end
