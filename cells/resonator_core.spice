* ----------------------------------------------------------------------------
* resonator_core.spice   MOSCAP banks, taps and bypasses of the resonator
* ----------------------------------------------------------------------------
.subckt resonator_core res_in rf_out node_a node_b node_s vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss

* taps and cross-coupling
XCTA    res_in  node_a  cap_cmim w=11.85u l=11.85u   $ sets external Q with the node capacitance
XCTB    rf_out  node_b  cap_cmim w=11.85u l=11.85u
XCX     res_in  rf_out  cap_cmim w=8.7u l=8.7u   $ zero pair, nearer one above the band

* node capacitors
* XCNA and XCNB are the re-centring reserve. After extraction, shrink both by
* the capacitance added to node_a and node_b, which moves the span down by
* 20 to 33 MHz for every 10 fF a node.
XCNA    node_a  vss     cap_cmim w=4.3u l=4.3u   $ 28 fF, re-centred on the extracted core
XCNB    node_b  vss     cap_cmim w=4.3u l=4.3u

* MOSCAP sub-banks
* Inversion-mode, staggered source and drain levels spread the summed C-V curve.
* The depletion floor sets the top of the span at ff_hot and full inversion its
* bottom at ss_hot, so 56.5u a node against 42 fF of cmim splits the margin evenly.
XMA1    vlev1   node_a  vlev1   vss  sg13_lv_nmos w=14u l=0.35u ng=5 ad=3.08p as=3.08p pd=19u ps=19u   $ l=0.35u for a C ratio of 2.8
XMA2    vlev2   node_a  vlev2   vss  sg13_lv_nmos w=11.5u l=0.35u ng=5 ad=2.53p as=2.53p pd=16u ps=16u
XMA3    vlev3   node_a  vlev3   vss  sg13_lv_nmos w=10u l=0.35u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
XMA4    vlev4   node_a  vlev4   vss  sg13_lv_nmos w=10u l=0.35u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
XMA5    vlev5   node_a  vlev5   vss  sg13_lv_nmos w=11u l=0.35u ng=5 ad=2.42p as=2.42p pd=15.4u ps=15.4u
XMB1    vlev1   node_b  vlev1   vss  sg13_lv_nmos w=14u l=0.35u ng=5 ad=3.08p as=3.08p pd=19u ps=19u
XMB2    vlev2   node_b  vlev2   vss  sg13_lv_nmos w=11.5u l=0.35u ng=5 ad=2.53p as=2.53p pd=16u ps=16u
XMB3    vlev3   node_b  vlev3   vss  sg13_lv_nmos w=10u l=0.35u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
XMB4    vlev4   node_b  vlev4   vss  sg13_lv_nmos w=10u l=0.35u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
XMB5    vlev5   node_b  vlev5   vss  sg13_lv_nmos w=11u l=0.35u ng=5 ad=2.42p as=2.42p pd=15.4u ps=15.4u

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
