* ----------------------------------------------------------------------------
* resonator.spice   T-shaped dual-mode resonator with its coils
* ----------------------------------------------------------------------------
.subckt resonator res_in rf_out vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss

Xcore   res_in  rf_out  node_a  node_b  node_s  vtune  vlev1 vlev2 vlev3 vlev4 vlev5 vss  resonator_core

* arms and stub
* Stub is 1.04 nH: k of 0.08 needs 0.77 nH, and the 16 pF bypass takes back 0.27 nH.
XLA     node_a  node_c  coil l=10n
XLB     node_c  node_b  coil l=10n
XLC     node_c  node_s  coil l=1.04n
.ends resonator
