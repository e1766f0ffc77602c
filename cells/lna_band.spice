* ----------------------------------------------------------------------------
* lna_band.spice   Switched elements that retune the LNA to 1.41 GHz
* ----------------------------------------------------------------------------
.subckt lna_band gin src drain lna_out band vdd vss

* ----------------------------------------------------------------------------
* Band buffer
* ----------------------------------------------------------------------------
XMI1 bandb    band  vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI2 bandb    band  vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMI3 band_on  bandb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI4 band_on  bandb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Input match
* ----------------------------------------------------------------------------
* Gate-source capacitance outside the DC block brings the gate loop to 1.41 GHz.
XCX  gin      gs_plate cap_cmim w=23u l=23u   $ 0.80 pF, keeps the 1.34 GHz match with Lg at 8 nH
XMX  gs_plate gate_x   src vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=7.6p pd=43.2u ps=43.2u   $ 16 ohm, 7 fF off, less junction on the 2.4 GHz gate
XRX  band_on  gate_x   vss rppd w=0.5u l=19.3u b=0
XBX  gs_plate vss      vss rppd w=0.5u l=38.6u b=0   $ 20 kohm, holds the plate while off

* ----------------------------------------------------------------------------
* Drain tank
* ----------------------------------------------------------------------------
XCD  drain    tank_plate cap_cmim w=21.8u l=21.8u   $ 0.72 pF, with XCM the 1.3 pF the tank needs
XMD  tank_plate gate_d vss vss sg13_lv_nmos w=50u l=0.13u ng=5 ad=9.5p as=9.5p pd=54u ps=54u   $ 13 ohm, small against the tank's loss
XRD  band_on  gate_d   vss rppd w=0.5u l=19.3u b=0
XBD  tank_plate vss    vss rppd w=0.5u l=38.6u b=0

* ----------------------------------------------------------------------------
* Output match
* ----------------------------------------------------------------------------
XCM  drain    out_plate cap_cmim w=20.7u l=20.7u   $ 0.65 pF beside the 0.46 pF series capacitor
XMM  out_plate gate_m  lna_out vss sg13_lv_nmos w=50u l=0.13u ng=5 ad=9.5p as=9.5p pd=54u ps=54u
XRM  band_on  gate_m   vss rppd w=0.5u l=19.3u b=0
XBM  out_plate vss     vss rppd w=0.5u l=38.6u b=0

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XW1  gs_plate   vss cparasitic c=5f
XW2  tank_plate vss cparasitic c=5f
XW3  out_plate  vss cparasitic c=5f
XW4  gin        vss cparasitic c=5f
XW5  drain      vss cparasitic c=5f
XW6  lna_out    vss cparasitic c=5f
.ends lna_band
