* ----------------------------------------------------------------------------
* resonator_core.spice   MOSCAP banks, taps and bypasses of the resonator
* ----------------------------------------------------------------------------
.subckt resonator_core res_in rf_out node_a node_b node_s vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss

* taps and cross-coupling
XCTA    res_in  node_a  cap_cmim w=11.85u l=11.85u   $ sets external Q with the node capacitance
XCTB    rf_out  node_b  cap_cmim w=11.85u l=11.85u
XCX     res_in  rf_out  cap_cmim w=8.45u l=8.45u   $ 108 fF, zero pair, nearer one above the band

* node capacitors
* XCNA and XCNB are the re-centring reserve. After extraction, shrink both by
* the capacitance added to node_a and node_b, which moves the span down by
* 18 to 29 MHz for every 10 fF a node.
XCNA    node_a  vss     cap_cmim w=2u l=2u   $ 6 fF, re-centred on the extracted core in the RF mode
XCNB    node_b  vss     cap_cmim w=2u l=2u

* MOSCAP sub-banks
* Inversion-mode, staggered source and drain levels spread the summed C-V curve.
* In the kit's RF mode the channel's Q falls as 1/l^2. A 2.8u finger at tt with
* its source and drain at 0.35 V has a Q of 17 at l=0.35u and 38 at l=0.25u at
* the steepest point of its C-V curve, and a C ratio of 3.5 and 2.9. The shorter
* fingers are wider, 90.6u a node, and the five levels sit 5 string units
* apart, so the summed curve spreads over more codes and each code steps less.
* The outer banks are the largest, because the ends of the summed curve flatten.
XMA1    vlev1   node_a  vlev1   vss  sg13_lv_nmos w=23.2u l=0.25u ng=5 ad=5.104p as=5.104p pd=30.96u ps=30.96u   $ l=0.25u for the RF mode's channel loss
XMA2    vlev2   node_a  vlev2   vss  sg13_lv_nmos w=13.9u l=0.25u ng=5 ad=3.058p as=3.058p pd=18.87u ps=18.87u
XMA3    vlev3   node_a  vlev3   vss  sg13_lv_nmos w=14.55u l=0.25u ng=5 ad=3.201p as=3.201p pd=19.72u ps=19.72u
XMA4    vlev4   node_a  vlev4   vss  sg13_lv_nmos w=14.45u l=0.25u ng=5 ad=3.179p as=3.179p pd=19.59u ps=19.59u
XMA5    vlev5   node_a  vlev5   vss  sg13_lv_nmos w=24.45u l=0.25u ng=5 ad=5.379p as=5.379p pd=32.59u ps=32.59u
XMB1    vlev1   node_b  vlev1   vss  sg13_lv_nmos w=23.2u l=0.25u ng=5 ad=5.104p as=5.104p pd=30.96u ps=30.96u
XMB2    vlev2   node_b  vlev2   vss  sg13_lv_nmos w=13.9u l=0.25u ng=5 ad=3.058p as=3.058p pd=18.87u ps=18.87u
XMB3    vlev3   node_b  vlev3   vss  sg13_lv_nmos w=14.55u l=0.25u ng=5 ad=3.201p as=3.201p pd=19.72u ps=19.72u
XMB4    vlev4   node_b  vlev4   vss  sg13_lv_nmos w=14.45u l=0.25u ng=5 ad=3.179p as=3.179p pd=19.59u ps=19.59u
XMB5    vlev5   node_b  vlev5   vss  sg13_lv_nmos w=24.45u l=0.25u ng=5 ad=5.379p as=5.379p pd=32.59u ps=32.59u

* level bypass
XCLA1   vlev1   vss     cap_cmim w=18.2u l=18.2u   $ 0.5 pF, odd-mode currents cancel on the level net
XCLA2   vlev2   vss     cap_cmim w=18.2u l=18.2u
XCLA3   vlev3   vss     cap_cmim w=18.2u l=18.2u
XCLA4   vlev4   vss     cap_cmim w=18.2u l=18.2u
XCLA5   vlev5   vss     cap_cmim w=18.2u l=18.2u
XCLB1   vlev1   vss     cap_cmim w=18.2u l=18.2u
XCLB2   vlev2   vss     cap_cmim w=18.2u l=18.2u
XCLB3   vlev3   vss     cap_cmim w=18.2u l=18.2u
XCLB4   vlev4   vss     cap_cmim w=18.2u l=18.2u
XCLB5   vlev5   vss     cap_cmim w=18.2u l=18.2u

* stub bypass and tune feed
* Stub bypass of 15.95 pF leaves -0.27 nH in series with the stub coil, which
* is sized for it. A larger bypass would slow the tune net, whose total
* capacitance (bypass, node cmim, taps and MOSCAP gates) must not grow.
XCS1    node_s  vss     cap_cmim w=51.5u l=51.5u   $ 4 pF each
XCS2    node_s  vss     cap_cmim w=51.5u l=51.5u
XCS3    node_s  vss     cap_cmim w=51.5u l=51.5u
XCS4    node_s  vss     cap_cmim w=51.5u l=51.5u
XRF     vtune   node_s  vss  rppd w=2u l=0.9u b=0   $ 150 ohm, 3 ns on the bypass

* input bleed
* The taps give res_in no DC path, so it gets a bleed of its own.
XRB     res_in  vss     vss  rppd w=0.5u l=19u b=0   $ 10 kohm, 0.02 dB

.ends resonator_core
