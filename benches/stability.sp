LNA two-port stability
* ----------------------------------------------------------------------------
* stability.sp   LNA two-port S-parameters for the stability figure
* ----------------------------------------------------------------------------
.include cells/lna.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The bias reference has a supply of its own, so that i(vdd) is the LNA's.
Vdd   vdd  0 {vdd}
Vbias vddb 0 {vdd}
Ven   en_s 0 {vdd}
Ren   en_s en 1k
Xbias en ibias pchg bias_ok vddb 0 bias_ref
Cok   bias_ok 0 5f

* ----------------------------------------------------------------------------
* Device and ports
* ----------------------------------------------------------------------------
Xdut rf_in lna_out ibias pchg 0 vdd 0 lna
V1 rf_in   0 dc 0 ac 1 portnum 1 z0 50
V2 lna_out 0 dc 0 ac 1 portnum 2 z0 50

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

* S-parameters
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p lna.s2p
let s21 = db(s_2_1)
meas sp s21_db find s21 at=2.43e9
.endc
.end
