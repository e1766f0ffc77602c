* ----------------------------------------------------------------------------
* bias_ref.spice   Beta-multiplier bias reference with start-up
* ----------------------------------------------------------------------------
.subckt bias_ref en ibias pchg bias_ok vdd vss

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
XMI1 enb  en   vss vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ drives XMH1's 36 um2 gate besides four small ones
XMI2 enb  en   vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ twice the NMOS width for a mid-supply threshold
XMI3 en_i enb  vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum inverter
XMI4 en_i enb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ twice the NMOS width

* ----------------------------------------------------------------------------
* Beta multiplier, 10 uA a branch near weak inversion
* ----------------------------------------------------------------------------
* mirror pair
XMP1 vcn  vgp  vddp vdd sg13_lv_pmos w=32u l=1u ng=32 ad=5.44p as=5.78p pd=49.2u ps=52.3u   $ 1 um fingers like every copy of vgp
XMP2 vgp  vgp  vddp vdd sg13_lv_pmos w=32u l=1u ng=32 ad=5.44p as=5.78p pd=49.2u ps=52.3u   $ diode of the mirror pair

* unit device and its four-fold partner
XMN1  vgn vgn  vss  vss sg13_lv_nmos w=25u l=1u ng=2 ad=4.25p as=8.5p pd=27.6u ps=55.2u   $ W/L of 25 keeps 10 uA near weak inversion
XMN2A ncas vgn nsrc vss sg13_lv_nmos w=25u l=1u ng=2 ad=4.25p as=8.5p pd=27.6u ps=55.2u   $ one of four copies of XMN1
XMN2B ncas vgn nsrc vss sg13_lv_nmos w=25u l=1u ng=2 ad=4.25p as=8.5p pd=27.6u ps=55.2u   $ one of four copies of XMN1
XMN2C ncas vgn nsrc vss sg13_lv_nmos w=25u l=1u ng=2 ad=4.25p as=8.5p pd=27.6u ps=55.2u   $ one of four copies of XMN1
XMN2D ncas vgn nsrc vss sg13_lv_nmos w=25u l=1u ng=2 ad=4.25p as=8.5p pd=27.6u ps=55.2u   $ one of four copies of XMN1

* The cascodes hold the drain of the four-fold device at the unit device's
* drain voltage, so neither sees the supply.
XMC1  vcn vcn  vgn  vss sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u   $ diode cascode, sets vcn one Vgs above vgn
XMC2  vgp vcn  ncas vss sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u   $ same size as XMC1 so ncas tracks vgn

* sets the current, I = n Vt ln(4) / R
XR1  nsrc nfoot vss rppd w=1u l=29u b=0   $ 7.5 kohm for 10 uA at typical

* Bleeds about a quarter of the branch current past the four-fold device.
* The bleed follows the unit device's gate voltage, which is highest when
* cold and slow, so it cancels most of the PTAT rise of the current.
XR3  ncas nfoot vss rppd w=0.5u l=160u b=0   $ 83 kohm, about 2.8 uA at 0.23 V

* Opens the degenerated branch in power-down, where the four-fold device
* would otherwise leak 2.5 uA at ff_hot.
XMF1 nfoot en_i vss vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u   $ wide, so its on-resistance is small against XR1

* The vgp devices sit on a rail of their own, opened in power-down, because
* at 1 um length they leak about 2.5 uA at ff_hot with vgp at the supply.
* All of them share the header, so its drop leaves the mirror ratios alone.
XMH1 vddp enb  vdd vdd sg13_lv_pmos w=120u l=0.3u ng=12 ad=20.4p as=23.8p pd=124u ps=145u   $ about 12 mV at 150 uA, long against its own leakage
XW9  vddp vss cparasitic c=10f

XW1  vgn  vss cparasitic c=5f
XW2  vgp  vss cparasitic c=10f
XW3  nsrc vss cparasitic c=3f
XW8  vcn  vss cparasitic c=3f

* ----------------------------------------------------------------------------
* Output mirror, 9.4 times the branch current
* ----------------------------------------------------------------------------
* The LNA's cascoded replica holds ibias near 0.83 to 0.87 V, which leaves
* this mirror 0.15 to 0.25 V between 90% and 100% of a 1.08 V supply. The
* vgp devices are drawn at 1 um length and four times the first cut's width,
* so they sit nearer weak inversion with the gate area of the 2 um cut, and
* the output current climbs less than 5% over the last tenth of a slow ramp
* even at ss, 85 C and fast resistors. The ratio of 9.4 centres the output
* current, which spans about 77 to 125 uA over the corner combinations.
XMP3 ibias vgp vddp vdd sg13_lv_pmos w=300u l=1u ng=300 ad=51p as=51.3p pd=461u ps=465u   $ 300 fingers of XMP2's 1 um for a ratio of 9.4
XW4  ibias vss cparasitic c=10f

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* kick = nor(deta, enb), so injection runs until the detector sees the
* core current, from an en edge or from a supply ramp alike
XMS1 nkick deta vdd   vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ nor gate, small
XMS2 kick  enb  nkick vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ nor gate, small
XMS3 kick  deta vss   vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ nor gate, small
XMS5 kick  enb  vss   vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ nor gate, small
XMS4 vdd   kick vcn   vss sg13_lv_nmos w=1u   l=2u    ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ long, limits the injection
XW5  kick vss cparasitic c=2f

* ----------------------------------------------------------------------------
* Power-down pulls
* ----------------------------------------------------------------------------
XMD1 vgn enb  vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ pulls vgn to ground in power-down
XMD3 vcn enb  vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ pulls vcn to ground in power-down
XMD2 vgp en_i vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ pulls vgp to the supply in power-down

* ----------------------------------------------------------------------------
* Current detectors, trip near half the branch current
* ----------------------------------------------------------------------------
* Each detector is an eighth-scale copy of the degenerated branch with 1.25
* times its resistance, cascoded like the core. It outruns its load, an
* eighth copy of the branch current, until the core is near half its
* current. Copies keep the core's finger widths, because narrow fingers
* shift the threshold by tens of millivolts.
*
* Detector A loads with a copy from vgp, which lags the injection at an en
* edge but overstates the current at low supply, where the cascodes
* throttle the core. Detector B loads with a copy of the unit device, which
* holds at low supply but reads the injection as current. bias_ok needs
* both, and the injection stops on A.

* detector A
XMP4A deta  vgp  vddp  vdd sg13_lv_pmos w=4u    l=1u ng=4 ad=0.34p as=0.51p pd=2.68u ps=4.02u   $ eighth copy of the vgp branch
XMC4A deta  vcn  ndca  vss sg13_lv_nmos w=1.25u l=1u ad=0.43p as=0.43p pd=3.18u ps=3.18u   $ eighth of XMC2
XMN3A ndca  vgn  ndeta vss sg13_lv_nmos w=12.5u l=1u ad=4.25p as=4.25p pd=25.7u ps=25.7u   $ half of XMN1, an eighth of the four copies
XR2A  ndeta vss  vss   rppd w=1u l=290u b=0   $ 75 kohm, 1.25 times eight times XR1
XMN5A deta  enb  vss   vss sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ holds deta low in power-down
XW6   deta  vss  cparasitic c=2f

* detector B
XMN7  nsnc  vgn  vss   vss sg13_lv_nmos w=12.5u l=1u ad=4.25p as=4.25p pd=25.7u ps=25.7u   $ half of XMN1
XMC3  nsns  vcn  nsnc  vss sg13_lv_nmos w=5u    l=1u ad=1.7p  as=1.7p  pd=10.7u ps=10.7u   $ half of XMC1
XMP9  nsns  nsns vdd   vdd sg13_lv_pmos w=4u    l=2u ng=4 ad=0.85p as=1.36p pd=6.72u ps=10.7u   $ diode, four of XMP4B's fingers for a ratio of 4
XMP4B detb  nsns vdd   vdd sg13_lv_pmos w=1u    l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ quarter of XMP9, an eighth of the branch
XMC4B detb  vcn  ndcb  vss sg13_lv_nmos w=1.25u l=1u ad=0.43p as=0.43p pd=3.18u ps=3.18u   $ eighth of XMC2
XMN3B ndcb  vgn  ndetb vss sg13_lv_nmos w=12.5u l=1u ad=4.25p as=4.25p pd=25.7u ps=25.7u   $ half of XMN1, an eighth of the four copies
XR2B  ndetb vss  vss   rppd w=1u l=290u b=0   $ 75 kohm, as XR2A
XMN5B detb  enb  vss   vss sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ holds detb low in power-down
XW11  nsns  vss  cparasitic c=2f
XW12  detb  vss  cparasitic c=2f

XMK1 deta_n  deta   vss   vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum inverter
XMK2 deta_n  deta   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ twice the NMOS width
XMK5 detb_n  detb   vss   vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum inverter
XMK6 detb_n  detb   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ twice the NMOS width

* ----------------------------------------------------------------------------
* Supply detector, rises at 0.96 to 0.99 V
* ----------------------------------------------------------------------------
* Two pnpMPA branches hang from the detector's rail sup_v. The tap sup_a is
* 0.95 of the emitter voltage of XQV1, and sup_b weights the supply by about
* a fifth against the emitter of the sixteen-fold XQV2 bank. The comparator
* sees sup_b pass sup_a when the supply is near 0.77 VBE plus a multiple of
* the emitter difference, which holds flat in temperature, and the
* comparison sees the supply with a gain of about 0.17, so its input offset
* is multiplied by six. Below the bipolar conduction both taps are plain
* dividers and sup_a sits above sup_b, so a low supply reads low.
*
* The upper parts of XRV4 and XRV7 are drawn over an n-well tied to sup_v.
* Their substrate capacitance then drags sup_b down with a falling supply,
* which offsets the lag of the megohm branch and of the comparator on a
* fast dip.
XRV1  sup_v sup_e vss   rppd w=0.5u l=248.5u b=0    $ 126 kohm, feeds XQV1 at about 2 uA
XRV2  sup_e sup_a vss   rppd w=0.5u l=104.1u b=0    $ 53 kohm, sets sup_a at 0.95 of the emitter voltage
XRV3  sup_a sup_h vss   rppd w=0.5u l=1823.9u b=0   $ 926 kohm, lower leg of the emitter divider
XRV8  sup_h vss   vss   rppd w=0.5u l=100u b=0      $ 51 kohm, shorted by XMV10 for the hysteresis
XQV1  vss   vss   sup_e pnpMPA a=2p p=6u            $ unit emitter against the sixteen of the bank
XRV4  sup_v sup_k sup_v rppd w=0.5u l=487.5u b=0    $ 248 kohm over the n-well, upper part of the supply leg
XRV5  sup_k sup_b vss   rppd w=0.5u l=263u b=0      $ 134 kohm, rest of the supply leg
XRV6  sup_b sup_f vss   rppd w=0.5u l=200.1u b=0    $ 102 kohm, sets the supply weight of sup_b
XRV7  sup_f sup_j sup_v rppd w=0.5u l=2600u b=0     $ 1.32 Mohm over the n-well, upper part of the ground leg
XRV9  sup_j vss   vss   rppd w=0.5u l=650.5u b=0    $ 330 kohm, rest of the ground leg
XQV2A vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2B vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2C vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2D vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2E vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2F vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2G vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2H vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2I vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2J vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2K vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2L vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2M vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2N vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2O vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XQV2P vss   vss   sup_f pnpMPA a=2p p=6u            $ one of sixteen units of the bank
XCV1  sup_b sup_v cap_cmim w=4u l=4u                $ 24 fF, lets sup_b follow a supply step
XMV10 sup_h sup_ok vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ lowers sup_a by about 2 mV once the supply is good
XW13  sup_a vss   cparasitic c=3f
XW14  sup_b vss   cparasitic c=3f

* rail
* In power-down XMV18 alone feeds sup_v with under 1 uA, which keeps the
* emitters and taps near their working point with sup_a above sup_b. After
* an en edge the branches then settle in 50 to 120 ns, ahead of the current
* detectors, and never pass through a state that reads good.
XMV1  sup_v enb   vdd   vdd sg13_lv_pmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ header, a few mV at 7 uA
XMV18 sup_v vss   vdd   vdd sg13_lv_pmos w=0.5u l=20u   ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ keep-alive, long for under 1 uA in power-down

* comparator
XRV10 sup_t sup_u vss   rppd w=0.5u l=500u b=0      $ 254 kohm tail, about 2 uA and flat above the trip
XMV4  sup_u en_i  vss   vss sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ opens the tail in power-down
XMV5  sup_c sup_a sup_t vss sg13_lv_nmos w=16u l=4u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u   $ 64 um2 for 0.5 mV offset, weak inversion for speed
XMV6  sup_d sup_b sup_t vss sg13_lv_nmos w=16u l=4u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u   $ same as XMV5
XMV7  sup_d sup_d sup_v sup_v sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u   $ wide and short, leaves the pair 0.1 V at ss and -20 C
XMV8  sup_c sup_d sup_v sup_v sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u   $ same as XMV7
XW15  sup_c vss   cparasitic c=2f

* The second stage compares the currents of copies from sup_c and sup_d, so
* it switches where the first stage balances. Its sup_c copy is 1.5 times
* wider, so an undecided or starved first stage reads low.
XMV11 sup_r sup_c sup_v sup_v sg13_lv_pmos w=6u  l=0.5u ad=2.04p as=2.04p pd=12.7u ps=12.7u   $ 1.5 times XMV2, the skew toward low
XMV2  sup_g sup_d sup_v sup_v sg13_lv_pmos w=4u  l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ half of XMV7's aspect, about 0.4 uA
XMV3  sup_r sup_r vss   vss   sg13_lv_nmos w=1u  l=1u   ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ unit mirror
XMV12 sup_g sup_r vss   vss   sg13_lv_nmos w=1u  l=1u   ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ same as XMV3
XMV13 sup_g enb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ holds sup_g low in power-down
XW16  sup_g vss   cparasitic c=2f

* The first inverter is skewed toward a high sup_n, because between 0.45 V
* and the start of the comparator sup_g sits half way.
XMV14 sup_n  sup_g  vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ short, so weak in subthreshold
XMV15 sup_n  sup_g  vdd vdd sg13_lv_pmos w=2u   l=0.5u  ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ wide and long, strong at a low supply
XMV16 sup_ok sup_n  vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum inverter
XMV17 sup_ok sup_n  vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ twice the NMOS width

* bias_ok = nor(deta_n, detb_n, sup_n)
XMK3 bias_ok deta_n vss  vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ nor gate, small
XMK7 bias_ok detb_n vss  vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ nor gate, small
XMK9 bias_ok sup_n  vss  vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ nor gate, small
XMK4 nok1    deta_n vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ three in series, so 1.5 um each
XMK8 nok2    detb_n nok1 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ three in series, so 1.5 um each
XMK10 bias_ok sup_n nok2 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ three in series, so 1.5 um each

* ----------------------------------------------------------------------------
* Pre-charge timer, about 300 ns from the reference current
* ----------------------------------------------------------------------------
XMP5 tmr vgp vddp vdd sg13_lv_pmos w=4u l=1u ng=4 ad=0.34p as=0.51p pd=2.68u ps=4.02u   $ eighth copy, 1.25 uA into XC1
XMN6 tmr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ empties XC1 in power-down
XC1  tmr vss cap_cmim w=20u l=20u   $ 0.6 pF, 0.6 V in about 300 ns at 1.25 uA

XMT1 tmr_n  tmr    vss    vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum inverter
XMT2 tmr_n  tmr    vdd    vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ twice the NMOS width

* pchg_n = nand(en_i, tmr_n)
XMT3 pchg_n en_i   nnand  vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ nand gate, two in series
XMT4 nnand  tmr_n  vss    vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ nand gate, two in series
XMT5 pchg_n en_i   vdd    vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ nand gate
XMT6 pchg_n tmr_n  vdd    vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ nand gate

XMT7 pchg   pchg_n vss    vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ drives the LNA's switch gate
XMT8 pchg   pchg_n vdd    vdd sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ twice the NMOS width
XW7  pchg   vss    cparasitic c=5f

.ends bias_ref
