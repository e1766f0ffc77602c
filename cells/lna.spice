* ----------------------------------------------------------------------------
* lna.spice   Cascode LNA with its matching coils and band elements
* ----------------------------------------------------------------------------
.subckt lna rf_in lna_out ibias pchg band vdd vss
Xcore gin src drain lna_out ibias pchg vdd vss lna_core
Xband gin src drain lna_out band vdd vss       lna_band

* coils
Xlg rf_in   gin   coil l=8.0n
Xls src     vss   coil l=0.96n
Xld vdd     drain coil l=5.55n
Xlo lna_out vss   coil l=10.1n
.ends lna
