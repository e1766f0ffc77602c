* ----------------------------------------------------------------------------
* lna_core.spice   Cascode LNA core with replica bias
* ----------------------------------------------------------------------------
.subckt lna_core gin src drain lna_out ibias pchg vdd vss

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
* gain stage, 75 fingers of 3.5 um, 3.75 mA in moderate inversion
XM1 casc gate src vss sg13_lv_nmos w=262.5u l=0.13u ng=75
+ ad=50.4p as=50.4p pd=294.8u ps=294.8u
* cascode, same width as M1 for the least headroom
XM2 drain ibias casc vss sg13_lv_nmos w=262.5u l=0.13u ng=75
+ ad=50.4p as=50.4p pd=294.8u ps=294.8u

* input DC block, 4 pF so that Lg stays small
XCin gin gate cap_cmim w=51.6u l=51.6u
* extra gate-source capacitance, 51 fF or 16% of Cgs, widens the input match
XCex gate src cap_cmim w=5.8u l=5.8u

* 760 ohm across Ld, lowers the drain swing for linearity
XRd vdd drain vss rppd w=1u l=2.7u b=0

* output match series capacitor, 0.46 pF
XCm drain lna_out cap_cmim w=17.5u l=17.5u
* 1.1 kohm output shunt, keeps mu above 1.1 at the top of the sweep
XRo lna_out vss vss rppd w=1u l=4u b=0

* ----------------------------------------------------------------------------
* Replica bias and gate filter
* ----------------------------------------------------------------------------
* The replica has a cascode of its own, and both cascode gates sit on ibias,
* so replica_drain follows casc at every corner and supply. With the cascode
* gate on vdd, M1 and the replica saw different drain voltages and the ratio
* moved from 31 to 44.

* replica, two fingers of M1's 3.5 um for a ratio of 37.5
XM3 replica_drain replica vss vss sg13_lv_nmos w=7u l=0.13u ng=2
+ ad=1.33p as=2.38p pd=7.76u ps=15.36u
* replica cascode, two fingers of M2's 3.5 um
XM5 replica ibias replica_drain vss sg13_lv_nmos w=7u l=0.13u ng=2
+ ad=1.33p as=2.38p pd=7.76u ps=15.36u

* 1.8 kohm, holds the cascode gates about 0.19 V over the replica gate.
* A larger drop starves bias_ref's output mirror at ss, cold and low supply.
XRs ibias replica vss rppd w=1u l=6.8u b=0

* reference noise filter, 2 pF
XCf replica vss cap_cmim w=36.5u l=36.5u

* 20 kohm to the gate, tau near 90 ns with the 4.4 pF on the gate
XR1 replica gate vss rppd w=0.5u l=38.6u b=0
* Pre-charge switch, shorts R1 while pchg is high. It is 0.5 um wide,
* because at 2 um its on-resistance into XCf loaded the gate and held the
* gain 1.4 dB low at ff_hot until the pulse ended.
XM4 replica pchg gate vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ----------------------------------------------------------------------------
* Cascode gate bypass
* ----------------------------------------------------------------------------
* 4 pF, since 2 pF cost 0.4 dB of gain
XCdec ibias vss cap_cmim w=51.6u l=51.6u

.ends lna_core
