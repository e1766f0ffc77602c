* ----------------------------------------------------------------------------
* band_switch.spice   Resonator selection at the 50 ohm interfaces
* ----------------------------------------------------------------------------
.subckt band_switch lna_out high_in high_out low_in low_out rf_out band vdd vss

* ----------------------------------------------------------------------------
* Band buffer
* ----------------------------------------------------------------------------
* sel_high is asserted while band is low, sel_low while band is high.
XMI1 sel_high band     vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI2 sel_high band     vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMI3 sel_low  sel_high vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI4 sel_low  sel_high vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Series switches
* ----------------------------------------------------------------------------
* Every gate is fed through 10 kohm, so it follows its channel at RF and
* the gate capacitance does not load the 50 ohm path.
XSH1 lna_out  gate_h1 high_in vss sg13_lv_nmos w=120u l=0.13u ng=12 ad=22.8p as=22.8p pd=129.6u ps=129.6u   $ 5 ohm, off capacitance kept off the 2.4 GHz skirts
XSH2 high_out gate_h2 rf_out  vss sg13_lv_nmos w=120u l=0.13u ng=12 ad=22.8p as=22.8p pd=129.6u ps=129.6u
XSL1 lna_out  gate_l1 low_in  vss sg13_lv_nmos w=120u l=0.13u ng=12 ad=22.8p as=22.8p pd=129.6u ps=129.6u
XSL2 low_out  gate_l2 rf_out  vss sg13_lv_nmos w=120u l=0.13u ng=12 ad=22.8p as=22.8p pd=129.6u ps=129.6u
XRH1 sel_high gate_h1 vss rppd w=0.5u l=19.3u b=0
XRH2 sel_high gate_h2 vss rppd w=0.5u l=19.3u b=0
XRL1 sel_low  gate_l1 vss rppd w=0.5u l=19.3u b=0
XRL2 sel_low  gate_l2 vss rppd w=0.5u l=19.3u b=0

* ----------------------------------------------------------------------------
* Shunt switches on the unused resonator
* ----------------------------------------------------------------------------
XPH1 high_in  sel_low  vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=3.8p pd=22u ps=22u
XPH2 high_out sel_low  vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=3.8p pd=22u ps=22u
XPL1 low_in   sel_high vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=3.8p pd=22u ps=22u
XPL2 low_out  sel_high vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=3.8p pd=22u ps=22u

* ----------------------------------------------------------------------------
* Bleeds
* ----------------------------------------------------------------------------
* The resonators' output taps and rf_out have no DC path of their own.
XBH  high_out vss vss rppd w=0.5u l=38.6u b=0   $ 20 kohm
XBL  low_out  vss vss rppd w=0.5u l=38.6u b=0
XBO  rf_out   vss vss rppd w=0.5u l=38.6u b=0

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XW1  lna_out  vss cparasitic c=10f
XW2  high_in  vss cparasitic c=10f
XW3  high_out vss cparasitic c=10f
XW4  low_in   vss cparasitic c=10f
XW5  low_out  vss cparasitic c=10f
XW6  rf_out   vss cparasitic c=10f
XW7  sel_high vss cparasitic c=5f
XW8  sel_low  vss cparasitic c=5f
.ends band_switch
