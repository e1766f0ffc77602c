* ----------------------------------------------------------------------------
* resonator_low_core.spice   MOSCAP banks, taps and bypasses of the telemetry-band resonator
* ----------------------------------------------------------------------------
.subckt resonator_low_core res_in rf_out node_a node_b node_s vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss

* taps and cross-coupling
XCTA    res_in  node_a  cap_cmim w=20u l=20u
XCTB    rf_out  node_b  cap_cmim w=20u l=20u
XCX     res_in  rf_out  cap_cmim w=12u l=12u

* node capacitors
XCNA    node_a  vss     cap_cmim w=4.47u l=4.47u
XCNB    node_b  vss     cap_cmim w=4.47u l=4.47u

* MOSCAP sub-banks
XMA1a   vlev1   node_a  vlev1   vss  sg13_lv_nmos w=23.2u l=0.25u ng=5 ad=5.104p as=5.104p pd=30.96u ps=30.96u
XMA1b   vlev1   node_a  vlev1   vss  sg13_lv_nmos w=23.2u l=0.25u ng=5 ad=5.104p as=5.104p pd=30.96u ps=30.96u
XMA1c   vlev1   node_a  vlev1   vss  sg13_lv_nmos w=23.2u l=0.25u ng=5 ad=5.104p as=5.104p pd=30.96u ps=30.96u
XMA2a   vlev2   node_a  vlev2   vss  sg13_lv_nmos w=13.9u l=0.25u ng=5 ad=3.058p as=3.058p pd=18.87u ps=18.87u
XMA2b   vlev2   node_a  vlev2   vss  sg13_lv_nmos w=13.9u l=0.25u ng=5 ad=3.058p as=3.058p pd=18.87u ps=18.87u
XMA2c   vlev2   node_a  vlev2   vss  sg13_lv_nmos w=13.9u l=0.25u ng=5 ad=3.058p as=3.058p pd=18.87u ps=18.87u
XMA3a   vlev3   node_a  vlev3   vss  sg13_lv_nmos w=14.55u l=0.25u ng=5 ad=3.201p as=3.201p pd=19.72u ps=19.72u
XMA3b   vlev3   node_a  vlev3   vss  sg13_lv_nmos w=14.55u l=0.25u ng=5 ad=3.201p as=3.201p pd=19.72u ps=19.72u
XMA3c   vlev3   node_a  vlev3   vss  sg13_lv_nmos w=14.55u l=0.25u ng=5 ad=3.201p as=3.201p pd=19.72u ps=19.72u
XMA4a   vlev4   node_a  vlev4   vss  sg13_lv_nmos w=14.45u l=0.25u ng=5 ad=3.179p as=3.179p pd=19.59u ps=19.59u
XMA4b   vlev4   node_a  vlev4   vss  sg13_lv_nmos w=14.45u l=0.25u ng=5 ad=3.179p as=3.179p pd=19.59u ps=19.59u
XMA4c   vlev4   node_a  vlev4   vss  sg13_lv_nmos w=14.45u l=0.25u ng=5 ad=3.179p as=3.179p pd=19.59u ps=19.59u
XMA5a   vlev5   node_a  vlev5   vss  sg13_lv_nmos w=24.45u l=0.25u ng=5 ad=5.379p as=5.379p pd=32.59u ps=32.59u
XMA5b   vlev5   node_a  vlev5   vss  sg13_lv_nmos w=24.45u l=0.25u ng=5 ad=5.379p as=5.379p pd=32.59u ps=32.59u
XMA5c   vlev5   node_a  vlev5   vss  sg13_lv_nmos w=24.45u l=0.25u ng=5 ad=5.379p as=5.379p pd=32.59u ps=32.59u

XMB1a   vlev1   node_b  vlev1   vss  sg13_lv_nmos w=23.2u l=0.25u ng=5 ad=5.104p as=5.104p pd=30.96u ps=30.96u
XMB1b   vlev1   node_b  vlev1   vss  sg13_lv_nmos w=23.2u l=0.25u ng=5 ad=5.104p as=5.104p pd=30.96u ps=30.96u
XMB1c   vlev1   node_b  vlev1   vss  sg13_lv_nmos w=23.2u l=0.25u ng=5 ad=5.104p as=5.104p pd=30.96u ps=30.96u
XMB2a   vlev2   node_b  vlev2   vss  sg13_lv_nmos w=13.9u l=0.25u ng=5 ad=3.058p as=3.058p pd=18.87u ps=18.87u
XMB2b   vlev2   node_b  vlev2   vss  sg13_lv_nmos w=13.9u l=0.25u ng=5 ad=3.058p as=3.058p pd=18.87u ps=18.87u
XMB2c   vlev2   node_b  vlev2   vss  sg13_lv_nmos w=13.9u l=0.25u ng=5 ad=3.058p as=3.058p pd=18.87u ps=18.87u
XMB3a   vlev3   node_b  vlev3   vss  sg13_lv_nmos w=14.55u l=0.25u ng=5 ad=3.201p as=3.201p pd=19.72u ps=19.72u
XMB3b   vlev3   node_b  vlev3   vss  sg13_lv_nmos w=14.55u l=0.25u ng=5 ad=3.201p as=3.201p pd=19.72u ps=19.72u
XMB3c   vlev3   node_b  vlev3   vss  sg13_lv_nmos w=14.55u l=0.25u ng=5 ad=3.201p as=3.201p pd=19.72u ps=19.72u
XMB4a   vlev4   node_b  vlev4   vss  sg13_lv_nmos w=14.45u l=0.25u ng=5 ad=3.179p as=3.179p pd=19.59u ps=19.59u
XMB4b   vlev4   node_b  vlev4   vss  sg13_lv_nmos w=14.45u l=0.25u ng=5 ad=3.179p as=3.179p pd=19.59u ps=19.59u
XMB4c   vlev4   node_b  vlev4   vss  sg13_lv_nmos w=14.45u l=0.25u ng=5 ad=3.179p as=3.179p pd=19.59u ps=19.59u
XMB5a   vlev5   node_b  vlev5   vss  sg13_lv_nmos w=24.45u l=0.25u ng=5 ad=5.379p as=5.379p pd=32.59u ps=32.59u
XMB5b   vlev5   node_b  vlev5   vss  sg13_lv_nmos w=24.45u l=0.25u ng=5 ad=5.379p as=5.379p pd=32.59u ps=32.59u
XMB5c   vlev5   node_b  vlev5   vss  sg13_lv_nmos w=24.45u l=0.25u ng=5 ad=5.379p as=5.379p pd=32.59u ps=32.59u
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
