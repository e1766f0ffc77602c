* ----------------------------------------------------------------------------
* tune_dac.spice   Resistor-string varactor DAC with 32-tap tree
* ----------------------------------------------------------------------------
.subckt tune_dac tune4 tune3 tune2 tune1 tune0 en vtune vlev1 vlev2 vlev3 vlev4 vlev5 vdd vss

* bit complements
XMIP0   tune0_b tune0   vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ static load only
XMIN0   tune0_b tune0   vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIP1   tune1_b tune1   vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIN1   tune1_b tune1   vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIP2   tune2_b tune2   vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIN2   tune2_b tune2   vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIP3   tune3_b tune3   vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIN3   tune3_b tune3   vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIP4   tune4_b tune4   vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIN4   tune4_b tune4   vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIPE   en_b    en      vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMINE   en_b    en      vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* header
XMH     top     en_b    vdd     vdd  sg13_lv_pmos w=24u l=0.13u ng=4 ad=5.46p as=5.46p pd=31.8u ps=31.8u   $ drops under 1% of the string at ss_cold

* string
* Code 0 takes node 12 and code k takes node 13+k of 48 equal units, so vtune
* spans about 0.25 to 0.90 of vdd. The levels sit on nodes 3, 8, 13, 18 and 23,
* 125 mV apart at 1.2 V, so the summed C-V curve of the sub-banks spreads over
* more codes. The double step from code 0 to 1 reaches the band only at the fast
* corners, where code 1 lies above 2.50 GHz or within a few MHz under it.
XR1     vss     s1      vss  rppd w=3u l=0.7u b=0   $ 84 ohm unit, 4.0 kohm in all
XR2     s1      s2      vss  rppd w=3u l=0.7u b=0
XR3     s2      vlev1   vss  rppd w=3u l=0.7u b=0
XR4     vlev1   s4      vss  rppd w=3u l=0.7u b=0
XR5     s4      s5      vss  rppd w=3u l=0.7u b=0
XR6     s5      s6      vss  rppd w=3u l=0.7u b=0
XR7     s6      s7      vss  rppd w=3u l=0.7u b=0
XR8     s7      vlev2   vss  rppd w=3u l=0.7u b=0
XR9     vlev2   s9      vss  rppd w=3u l=0.7u b=0
XR10    s9      s10     vss  rppd w=3u l=0.7u b=0
XR11    s10     s11     vss  rppd w=3u l=0.7u b=0
XR12    s11     s12     vss  rppd w=3u l=0.7u b=0
XR13    s12     vlev3   vss  rppd w=3u l=0.7u b=0
XR14    vlev3   s14     vss  rppd w=3u l=0.7u b=0
XR15    s14     s15     vss  rppd w=3u l=0.7u b=0
XR16    s15     s16     vss  rppd w=3u l=0.7u b=0
XR17    s16     s17     vss  rppd w=3u l=0.7u b=0
XR18    s17     vlev4   vss  rppd w=3u l=0.7u b=0
XR19    vlev4   s19     vss  rppd w=3u l=0.7u b=0
XR20    s19     s20     vss  rppd w=3u l=0.7u b=0
XR21    s20     s21     vss  rppd w=3u l=0.7u b=0
XR22    s21     s22     vss  rppd w=3u l=0.7u b=0
XR23    s22     vlev5   vss  rppd w=3u l=0.7u b=0
XR24    vlev5   s24     vss  rppd w=3u l=0.7u b=0
XR25    s24     s25     vss  rppd w=3u l=0.7u b=0
XR26    s25     s26     vss  rppd w=3u l=0.7u b=0
XR27    s26     s27     vss  rppd w=3u l=0.7u b=0
XR28    s27     s28     vss  rppd w=3u l=0.7u b=0
XR29    s28     s29     vss  rppd w=3u l=0.7u b=0
XR30    s29     s30     vss  rppd w=3u l=0.7u b=0
XR31    s30     s31     vss  rppd w=3u l=0.7u b=0
XR32    s31     s32     vss  rppd w=3u l=0.7u b=0
XR33    s32     s33     vss  rppd w=3u l=0.7u b=0
XR34    s33     s34     vss  rppd w=3u l=0.7u b=0
XR35    s34     s35     vss  rppd w=3u l=0.7u b=0
XR36    s35     s36     vss  rppd w=3u l=0.7u b=0
XR37    s36     s37     vss  rppd w=3u l=0.7u b=0
XR38    s37     s38     vss  rppd w=3u l=0.7u b=0
XR39    s38     s39     vss  rppd w=3u l=0.7u b=0
XR40    s39     s40     vss  rppd w=3u l=0.7u b=0
XR41    s40     s41     vss  rppd w=3u l=0.7u b=0
XR42    s41     s42     vss  rppd w=3u l=0.7u b=0
XR43    s42     s43     vss  rppd w=3u l=0.7u b=0
XR44    s43     s44     vss  rppd w=3u l=0.7u b=0
XR45    s44     s45     vss  rppd w=3u l=0.7u b=0
XR46    s45     s46     vss  rppd w=3u l=0.7u b=0
XR47    s46     s47     vss  rppd w=3u l=0.7u b=0
XR48    s47     top     vss  rppd w=3u l=0.7u b=0

* switch tree
* Both devices of a gate are weak near mid-rail at ss_cold. The gates are
* three times the width that served one resonator bank, so the tune net's
* time constant stays under 80 ns with both banks on it.
XMN0_0L s12     tune0_b t0_0    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u   $ pmos carries the band codes at ss_cold
XMP0_0L s12     tune0   t0_0    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_0H s14     tune0   t0_0    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_0H s14     tune0_b t0_0    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_1L s15     tune0_b t0_1    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_1L s15     tune0   t0_1    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_1H s16     tune0   t0_1    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_1H s16     tune0_b t0_1    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_2L s17     tune0_b t0_2    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_2L s17     tune0   t0_2    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_2H vlev4   tune0   t0_2    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_2H vlev4   tune0_b t0_2    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_3L s19     tune0_b t0_3    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_3L s19     tune0   t0_3    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_3H s20     tune0   t0_3    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_3H s20     tune0_b t0_3    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_4L s21     tune0_b t0_4    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_4L s21     tune0   t0_4    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_4H s22     tune0   t0_4    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_4H s22     tune0_b t0_4    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_5L vlev5   tune0_b t0_5    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_5L vlev5   tune0   t0_5    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_5H s24     tune0   t0_5    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_5H s24     tune0_b t0_5    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_6L s25     tune0_b t0_6    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_6L s25     tune0   t0_6    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_6H s26     tune0   t0_6    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_6H s26     tune0_b t0_6    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_7L s27     tune0_b t0_7    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_7L s27     tune0   t0_7    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_7H s28     tune0   t0_7    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_7H s28     tune0_b t0_7    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_8L s29     tune0_b t0_8    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_8L s29     tune0   t0_8    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_8H s30     tune0   t0_8    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_8H s30     tune0_b t0_8    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_9L s31     tune0_b t0_9    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_9L s31     tune0   t0_9    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_9H s32     tune0   t0_9    vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_9H s32     tune0_b t0_9    vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_10L s33     tune0_b t0_10   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_10L s33     tune0   t0_10   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_10H s34     tune0   t0_10   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_10H s34     tune0_b t0_10   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_11L s35     tune0_b t0_11   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_11L s35     tune0   t0_11   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_11H s36     tune0   t0_11   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_11H s36     tune0_b t0_11   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_12L s37     tune0_b t0_12   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_12L s37     tune0   t0_12   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_12H s38     tune0   t0_12   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_12H s38     tune0_b t0_12   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_13L s39     tune0_b t0_13   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_13L s39     tune0   t0_13   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_13H s40     tune0   t0_13   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_13H s40     tune0_b t0_13   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_14L s41     tune0_b t0_14   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_14L s41     tune0   t0_14   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_14H s42     tune0   t0_14   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_14H s42     tune0_b t0_14   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_15L s43     tune0_b t0_15   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_15L s43     tune0   t0_15   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN0_15H s44     tune0   t0_15   vss  sg13_lv_nmos w=18u l=0.13u ng=3 ad=6.12p as=6.12p pd=38.1u ps=38.1u
XMP0_15H s44     tune0_b t0_15   vdd  sg13_lv_pmos w=72u l=0.13u ng=18 ad=15.48p as=15.48p pd=91.8u ps=91.8u
XMN1_0L t0_0    tune1_b t1_0    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_0L t0_0    tune1   t1_0    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_0H t0_1    tune1   t1_0    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_0H t0_1    tune1_b t1_0    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_1L t0_2    tune1_b t1_1    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_1L t0_2    tune1   t1_1    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_1H t0_3    tune1   t1_1    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_1H t0_3    tune1_b t1_1    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_2L t0_4    tune1_b t1_2    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_2L t0_4    tune1   t1_2    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_2H t0_5    tune1   t1_2    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_2H t0_5    tune1_b t1_2    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_3L t0_6    tune1_b t1_3    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_3L t0_6    tune1   t1_3    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_3H t0_7    tune1   t1_3    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_3H t0_7    tune1_b t1_3    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_4L t0_8    tune1_b t1_4    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_4L t0_8    tune1   t1_4    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_4H t0_9    tune1   t1_4    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_4H t0_9    tune1_b t1_4    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_5L t0_10   tune1_b t1_5    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_5L t0_10   tune1   t1_5    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_5H t0_11   tune1   t1_5    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_5H t0_11   tune1_b t1_5    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_6L t0_12   tune1_b t1_6    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_6L t0_12   tune1   t1_6    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_6H t0_13   tune1   t1_6    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_6H t0_13   tune1_b t1_6    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_7L t0_14   tune1_b t1_7    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_7L t0_14   tune1   t1_7    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN1_7H t0_15   tune1   t1_7    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP1_7H t0_15   tune1_b t1_7    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN2_0L t1_0    tune2_b t2_0    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP2_0L t1_0    tune2   t2_0    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN2_0H t1_1    tune2   t2_0    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP2_0H t1_1    tune2_b t2_0    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN2_1L t1_2    tune2_b t2_1    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP2_1L t1_2    tune2   t2_1    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN2_1H t1_3    tune2   t2_1    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP2_1H t1_3    tune2_b t2_1    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN2_2L t1_4    tune2_b t2_2    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP2_2L t1_4    tune2   t2_2    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN2_2H t1_5    tune2   t2_2    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP2_2H t1_5    tune2_b t2_2    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN2_3L t1_6    tune2_b t2_3    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP2_3L t1_6    tune2   t2_3    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN2_3H t1_7    tune2   t2_3    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP2_3H t1_7    tune2_b t2_3    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN3_0L t2_0    tune3_b t3_0    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP3_0L t2_0    tune3   t3_0    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN3_0H t2_1    tune3   t3_0    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP3_0H t2_1    tune3_b t3_0    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN3_1L t2_2    tune3_b t3_1    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP3_1L t2_2    tune3   t3_1    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN3_1H t2_3    tune3   t3_1    vss  sg13_lv_nmos w=24u l=0.13u ng=3 ad=8.16p as=8.16p pd=50.1u ps=50.1u
XMP3_1H t2_3    tune3_b t3_1    vdd  sg13_lv_pmos w=96u l=0.13u ng=24 ad=20.04p as=20.04p pd=117.9u ps=117.9u
XMN4_0L t3_0    tune4_b vtune   vss  sg13_lv_nmos w=36u l=0.13u ng=3 ad=12.24p as=12.24p pd=74.1u ps=74.1u   $ widest, charges the whole tune net
XMP4_0L t3_0    tune4   vtune   vdd  sg13_lv_pmos w=144u l=0.13u ng=36 ad=29.16p as=29.16p pd=170.7u ps=170.7u
XMN4_0H t3_1    tune4   vtune   vss  sg13_lv_nmos w=36u l=0.13u ng=3 ad=12.24p as=12.24p pd=74.1u ps=74.1u
XMP4_0H t3_1    tune4_b vtune   vdd  sg13_lv_pmos w=144u l=0.13u ng=36 ad=29.16p as=29.16p pd=170.7u ps=170.7u

* power-down pulls
XMD_vtune vtune   en_b    vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ holds a dead node, no speed needed
XMD_vlev1 vlev1   en_b    vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD_vlev2 vlev2   en_b    vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD_vlev3 vlev3   en_b    vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD_vlev4 vlev4   en_b    vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD_vlev5 vlev5   en_b    vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
XW1     vtune   vss  cparasitic c=20f
XW2     top     vss  cparasitic c=10f
XW3     vlev1   vss  cparasitic c=5f
XW4     vlev2   vss  cparasitic c=5f
XW5     vlev3   vss  cparasitic c=5f
XW6     vlev4   vss  cparasitic c=5f
XW7     vlev5   vss  cparasitic c=5f
.ends tune_dac
