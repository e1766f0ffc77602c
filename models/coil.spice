* ----------------------------------------------------------------------------
* coil.spice   Lumped coils, Q of 15 at 2.43 and 1.41 GHz
* ----------------------------------------------------------------------------
.subckt coil p n l=10n
.param rs = {2 * 3.14159265 * 2.43e9 * l / 15}
L1 p mid {l}
R1 mid n {rs}
.ends coil

* telemetry-band resonator coils
.subckt coil_low p n l=10n
.param rs = {2 * 3.14159265 * 1.41e9 * l / 15}
L1 p mid {l}
R1 mid n {rs}
.ends coil_low
