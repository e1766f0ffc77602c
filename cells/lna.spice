* ----------------------------------------------------------------------------
* lna.spice   Cascode LNA with its matching coils
* ----------------------------------------------------------------------------
.subckt lna rf_in lna_out ibias pchg vdd vss
Xcore gin src drain lna_out ibias pchg vdd vss lna_core

* coils
Xlg rf_in   gin   coil l=9.5n
Xls src     vss   coil l=0.96n
Xld vdd     drain coil l=6.4n
Xlo lna_out vss   coil l=9.3n
.ends lna
