* ----------------------------------------------------------------------------
* resonator_low.spice   Telemetry-band dual-mode resonator with its coils
* ----------------------------------------------------------------------------
.subckt resonator_low res_in rf_out vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss

Xcore   res_in  rf_out  node_a  node_b  node_s  vtune  vlev1 vlev2 vlev3 vlev4 vlev5 vss  resonator_low_core

* arms and stub
* Stub is 3.6 nH: the 8 pF bypass takes back 1.6 nH at 1.41 GHz, and the
* 2.0 nH left sets the coupling for a 17% band.
XLA     node_a  node_c  coil_low l=10n
XLB     node_c  node_b  coil_low l=10n
XLC     node_c  node_s  coil_low l=3.6n
.ends resonator_low
