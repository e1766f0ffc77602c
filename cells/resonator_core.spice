* ----------------------------------------------------------------------------
* resonator_core.spice   MOSCAP banks, taps and bypasses of the resonator
* ----------------------------------------------------------------------------
.subckt resonator_core res_in rf_out node_a node_b node_s vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss

* taps and cross-coupling
XCTA    res_in  node_a  cap_cmim w=11.85u l=11.85u   $ sets external Q with the node capacitance
XCTB    rf_out  node_b  cap_cmim w=11.85u l=11.85u
XCX     res_in  rf_out  cap_cmim w=8.7u l=8.7u   $ zero pair, nearer one above the band

* node capacitors
XCNA    node_a  vss     cap_cmim w=5.95u l=5.95u   $ fixed part of the tuning range
XCNB    node_b  vss     cap_cmim w=5.95u l=5.95u

* MOSCAP sub-banks
* Inversion-mode, staggered source and drain levels spread the summed C-V curve.
XMA1    vlev1   node_a  vlev1   vss  sg13_lv_nmos w=13u l=0.35u ng=5 ad=2.86p as=2.86p pd=17.8u ps=17.8u   $ l=0.35u for a C ratio of 2.8
XMA2    vlev2   node_a  vlev2   vss  sg13_lv_nmos w=11u l=0.35u ng=5 ad=2.42p as=2.42p pd=15.4u ps=15.4u
XMA3    vlev3   node_a  vlev3   vss  sg13_lv_nmos w=9u l=0.35u ng=5 ad=1.98p as=1.98p pd=13u ps=13u
XMA4    vlev4   node_a  vlev4   vss  sg13_lv_nmos w=9u l=0.35u ng=5 ad=1.98p as=1.98p pd=13u ps=13u
XMA5    vlev5   node_a  vlev5   vss  sg13_lv_nmos w=10u l=0.35u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
XMB1    vlev1   node_b  vlev1   vss  sg13_lv_nmos w=13u l=0.35u ng=5 ad=2.86p as=2.86p pd=17.8u ps=17.8u
XMB2    vlev2   node_b  vlev2   vss  sg13_lv_nmos w=11u l=0.35u ng=5 ad=2.42p as=2.42p pd=15.4u ps=15.4u
XMB3    vlev3   node_b  vlev3   vss  sg13_lv_nmos w=9u l=0.35u ng=5 ad=1.98p as=1.98p pd=13u ps=13u
XMB4    vlev4   node_b  vlev4   vss  sg13_lv_nmos w=9u l=0.35u ng=5 ad=1.98p as=1.98p pd=13u ps=13u
XMB5    vlev5   node_b  vlev5   vss  sg13_lv_nmos w=10u l=0.35u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u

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
* Stub bypass of 16 pF leaves -0.27 nH in series with the stub coil, which
* is sized for it. A larger bypass would slow the tune net.
XCS1    node_s  vss     cap_cmim w=51.6u l=51.6u   $ 4 pF each
XCS2    node_s  vss     cap_cmim w=51.6u l=51.6u
XCS3    node_s  vss     cap_cmim w=51.6u l=51.6u
XCS4    node_s  vss     cap_cmim w=51.6u l=51.6u
XRF     vtune   node_s  vss  rppd w=2u l=0.9u b=0   $ 150 ohm, 3 ns on the bypass

* input bleed
* The taps give res_in no DC path, so it gets a bleed of its own.
XRB     res_in  vss     vss  rppd w=0.5u l=19u b=0   $ 10 kohm, 0.02 dB

* wire loads
XW1     node_a  vss  cparasitic c=10f
XW2     node_b  vss  cparasitic c=10f
XW3     res_in  vss  cparasitic c=5f
XW4     rf_out  vss  cparasitic c=5f
XW5     node_s  vss  cparasitic c=20f
.ends resonator_core
