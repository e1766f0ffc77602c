* ----------------------------------------------------------------------------
* resonator_low_core.spice   MOSCAP banks, taps and bypasses of the telemetry-band resonator
* ----------------------------------------------------------------------------
.subckt resonator_low_core res_in rf_out node_a node_b node_s vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss

* taps and cross-coupling
XCTA    res_in  node_a  cap_cmim w=20u l=20u
XCTB    rf_out  node_b  cap_cmim w=20u l=20u
XCX     res_in  rf_out  cap_cmim w=12u l=12u

* node capacitors
XCNA    node_a  vss     cap_cmim w=5.77u l=5.77u
XCNB    node_b  vss     cap_cmim w=5.77u l=5.77u

* MOSCAP sub-banks
XMA1a   vlev1   node_a  vlev1   vss  sg13_lv_nmos w=22.04u l=0.25u ng=5 ad=4.849p as=4.849p pd=29.45u ps=29.45u
XMA1b   vlev1   node_a  vlev1   vss  sg13_lv_nmos w=22.04u l=0.25u ng=5 ad=4.849p as=4.849p pd=29.45u ps=29.45u
XMA1c   vlev1   node_a  vlev1   vss  sg13_lv_nmos w=22.04u l=0.25u ng=5 ad=4.849p as=4.849p pd=29.45u ps=29.45u
XMA2a   vlev2   node_a  vlev2   vss  sg13_lv_nmos w=13.21u l=0.25u ng=5 ad=2.906p as=2.906p pd=17.97u ps=17.97u
XMA2b   vlev2   node_a  vlev2   vss  sg13_lv_nmos w=13.21u l=0.25u ng=5 ad=2.906p as=2.906p pd=17.97u ps=17.97u
XMA2c   vlev2   node_a  vlev2   vss  sg13_lv_nmos w=13.21u l=0.25u ng=5 ad=2.906p as=2.906p pd=17.97u ps=17.97u
XMA3a   vlev3   node_a  vlev3   vss  sg13_lv_nmos w=13.82u l=0.25u ng=5 ad=3.04p as=3.04p pd=18.77u ps=18.77u
XMA3b   vlev3   node_a  vlev3   vss  sg13_lv_nmos w=13.82u l=0.25u ng=5 ad=3.04p as=3.04p pd=18.77u ps=18.77u
XMA3c   vlev3   node_a  vlev3   vss  sg13_lv_nmos w=13.82u l=0.25u ng=5 ad=3.04p as=3.04p pd=18.77u ps=18.77u
XMA4a   vlev4   node_a  vlev4   vss  sg13_lv_nmos w=13.73u l=0.25u ng=5 ad=3.021p as=3.021p pd=18.65u ps=18.65u
XMA4b   vlev4   node_a  vlev4   vss  sg13_lv_nmos w=13.73u l=0.25u ng=5 ad=3.021p as=3.021p pd=18.65u ps=18.65u
XMA4c   vlev4   node_a  vlev4   vss  sg13_lv_nmos w=13.73u l=0.25u ng=5 ad=3.021p as=3.021p pd=18.65u ps=18.65u
XMA5a   vlev5   node_a  vlev5   vss  sg13_lv_nmos w=23.23u l=0.25u ng=5 ad=5.111p as=5.111p pd=31u ps=31u
XMA5b   vlev5   node_a  vlev5   vss  sg13_lv_nmos w=23.23u l=0.25u ng=5 ad=5.111p as=5.111p pd=31u ps=31u
XMA5c   vlev5   node_a  vlev5   vss  sg13_lv_nmos w=23.23u l=0.25u ng=5 ad=5.111p as=5.111p pd=31u ps=31u

XMB1a   vlev1   node_b  vlev1   vss  sg13_lv_nmos w=22.04u l=0.25u ng=5 ad=4.849p as=4.849p pd=29.45u ps=29.45u
XMB1b   vlev1   node_b  vlev1   vss  sg13_lv_nmos w=22.04u l=0.25u ng=5 ad=4.849p as=4.849p pd=29.45u ps=29.45u
XMB1c   vlev1   node_b  vlev1   vss  sg13_lv_nmos w=22.04u l=0.25u ng=5 ad=4.849p as=4.849p pd=29.45u ps=29.45u
XMB2a   vlev2   node_b  vlev2   vss  sg13_lv_nmos w=13.21u l=0.25u ng=5 ad=2.906p as=2.906p pd=17.97u ps=17.97u
XMB2b   vlev2   node_b  vlev2   vss  sg13_lv_nmos w=13.21u l=0.25u ng=5 ad=2.906p as=2.906p pd=17.97u ps=17.97u
XMB2c   vlev2   node_b  vlev2   vss  sg13_lv_nmos w=13.21u l=0.25u ng=5 ad=2.906p as=2.906p pd=17.97u ps=17.97u
XMB3a   vlev3   node_b  vlev3   vss  sg13_lv_nmos w=13.82u l=0.25u ng=5 ad=3.04p as=3.04p pd=18.77u ps=18.77u
XMB3b   vlev3   node_b  vlev3   vss  sg13_lv_nmos w=13.82u l=0.25u ng=5 ad=3.04p as=3.04p pd=18.77u ps=18.77u
XMB3c   vlev3   node_b  vlev3   vss  sg13_lv_nmos w=13.82u l=0.25u ng=5 ad=3.04p as=3.04p pd=18.77u ps=18.77u
XMB4a   vlev4   node_b  vlev4   vss  sg13_lv_nmos w=13.73u l=0.25u ng=5 ad=3.021p as=3.021p pd=18.65u ps=18.65u
XMB4b   vlev4   node_b  vlev4   vss  sg13_lv_nmos w=13.73u l=0.25u ng=5 ad=3.021p as=3.021p pd=18.65u ps=18.65u
XMB4c   vlev4   node_b  vlev4   vss  sg13_lv_nmos w=13.73u l=0.25u ng=5 ad=3.021p as=3.021p pd=18.65u ps=18.65u
XMB5a   vlev5   node_b  vlev5   vss  sg13_lv_nmos w=23.23u l=0.25u ng=5 ad=5.111p as=5.111p pd=31u ps=31u
XMB5b   vlev5   node_b  vlev5   vss  sg13_lv_nmos w=23.23u l=0.25u ng=5 ad=5.111p as=5.111p pd=31u ps=31u
XMB5c   vlev5   node_b  vlev5   vss  sg13_lv_nmos w=23.23u l=0.25u ng=5 ad=5.111p as=5.111p pd=31u ps=31u
* level bypass
XCLA1   vlev1   vss     cap_cmim w=31.5u l=31.5u
XCLA2   vlev2   vss     cap_cmim w=31.5u l=31.5u
XCLA3   vlev3   vss     cap_cmim w=31.5u l=31.5u
XCLA4   vlev4   vss     cap_cmim w=31.5u l=31.5u
XCLA5   vlev5   vss     cap_cmim w=31.5u l=31.5u
XCLB1   vlev1   vss     cap_cmim w=31.5u l=31.5u
XCLB2   vlev2   vss     cap_cmim w=31.5u l=31.5u
XCLB3   vlev3   vss     cap_cmim w=31.5u l=31.5u
XCLB4   vlev4   vss     cap_cmim w=31.5u l=31.5u
XCLB5   vlev5   vss     cap_cmim w=31.5u l=31.5u

* stub bypass and tune feed
XCS1    node_s  vss     cap_cmim w=51.5u l=51.5u
XCS2    node_s  vss     cap_cmim w=51.5u l=51.5u
XRF     vtune   node_s  vss  rppd w=0.5u l=28.6u b=0

* input bleed
XRB     res_in  vss     vss  rppd w=0.5u l=19u b=0

.ends resonator_low_core
