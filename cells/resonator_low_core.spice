* ----------------------------------------------------------------------------
* resonator_low_core.spice   MOSCAP banks, taps and bypasses, telemetry band
* ----------------------------------------------------------------------------
.subckt resonator_low_core res_in rf_out node_a node_b node_s vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss

* taps and cross-coupling
* The taps are 2.85 times the 2.4 GHz taps in area, not the 2.26 times that
* keeps the external Q, and the stub is stronger to match. A band of about
* 10%, as at 2.4 GHz, lost 7.3 to 8.6 dB at 1.40 GHz with these coils, and
* 16% loses 4.5 dB. The 300 MHz offsets are 21% of the centre here, so the
* wider band still rejects 15 dB or more at tt.
XCTA    res_in  node_a  cap_cmim w=20u l=20u   $ 0.60 pF, external Q for a 17% band
XCTB    rf_out  node_b  cap_cmim w=20u l=20u
XCX     res_in  rf_out  cap_cmim w=12u l=12u   $ 218 fF, zeros near 1.13 and 1.75 GHz at code 16

* node capacitance
* The node cmim of the first cut (31 fF) gave way to the estimated wire
* load below. The 2.4 GHz core's extraction added 22 fF a node, 15 fF of it
* from its own 90 um of MOSCAP fingers, and this bank has three times the
* fingers.

* MOSCAP sub-banks
* Each level has three copies of the 2.4 GHz sub-bank device, so the bank is
* three times as large on the same DAC levels and keeps the same C-V shape. A
* copy keeps five fingers, because the RF mode's gate resistance is 40 ohm an
* instance: one 15-finger device would have a Q of 13 at 1.41 GHz, a 5-finger
* copy has 34.
XMA1a   vlev1   node_a  vlev1   vss  sg13_lv_nmos w=23.2u l=0.25u ng=5 ad=5.104p as=5.104p pd=30.96u ps=30.96u   $ 2.4 GHz sizes, l=0.25u for the channel loss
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
XCLA1   vlev1   vss     cap_cmim w=31.5u l=31.5u   $ 1.5 pF, 0.5 dB less loss than 0.5 pF in the even mode
XCLA2   vlev2   vss     cap_cmim w=31.5u l=31.5u
XCLA3   vlev3   vss     cap_cmim w=31.5u l=31.5u
XCLA4   vlev4   vss     cap_cmim w=31.5u l=31.5u
XCLA5   vlev5   vss     cap_cmim w=31.5u l=31.5u
XCLB1   vlev1   vss     cap_cmim w=31.5u l=31.5u
XCLB2   vlev2   vss     cap_cmim w=31.5u l=31.5u
XCLB3   vlev3   vss     cap_cmim w=31.5u l=31.5u
XCLB4   vlev4   vss     cap_cmim w=31.5u l=31.5u
XCLB5   vlev5   vss     cap_cmim w=31.5u l=31.5u

* stub bypass and stub feed
* The 8 pF bypass series-resonates with the 3.6 nH stub coil at 0.94 GHz,
* well below the span, and leaves 2.0 nH of stub at 1.41 GHz. A larger bypass
* would slow the tune net, which both banks share.
XCS1    node_s  vss     cap_cmim w=51.5u l=51.5u   $ 4 pF each
XCS2    node_s  vss     cap_cmim w=51.5u l=51.5u
XRF     vtune   node_s  vss  rppd w=0.5u l=1.9u b=0   $ about 1 kohm, node_s within 90 ns of vtune at the slow corners

* input bleed
XRB     res_in  vss     vss  rppd w=0.5u l=19u b=0   $ 10 kohm, DC path for res_in, 0.02 dB

* wire loads
XW1     node_a  vss  cparasitic c=45f
XW2     node_b  vss  cparasitic c=45f
XW3     res_in  vss  cparasitic c=10f
XW4     rf_out  vss  cparasitic c=10f
XW5     node_s  vss  cparasitic c=10f
XW6     vlev1   vss  cparasitic c=5f
XW7     vlev2   vss  cparasitic c=5f
XW8     vlev3   vss  cparasitic c=5f
XW9     vlev4   vss  cparasitic c=5f
XW10    vlev5   vss  cparasitic c=5f

.ends resonator_low_core
