.. ----------------------------------------------------------------------------
.. design_notes.rst   Design failures met while building, with cause and fix
.. ----------------------------------------------------------------------------

Design notes
============

Each note below is a failure met in simulation or layout while the circuits
were built, with its cause and the fix now in the cells, layout scripts or
benches. Runs are schematic runs in ngspice unless a note says extracted.

1. Amplifier
------------

1.1 Stability at the bottom of the sweep
   The first cut had a series DC block at both ports, which left the two-port
   almost lossless at 0.1 GHz, and mu fell to 1.002. The output match coil now
   shunts lna_out to vss, and the output DC block was removed.

1.2 Stability at the top of the sweep
   Above the band the output became reflective and mu fell to 1.06 at 10 GHz.
   A 1.1 kohm rppd shunt on lna_out brings mu to 1.18 or more at every corner.

1.3 Drain swing and intercept
   With about 800 ohm at the drain, S21 was 21 dB but the drain swing clipped
   and IIP3 was near -19.5 dBm. A 760 ohm rppd across Ld, a larger output
   series capacitor and a larger Ls trade S21 down to 15.6 dB for an IIP3
   near -7 dBm.

1.4 Gate resistance of the RF device mode
   With the kit's rfmode=1, every instance gets a fixed 40 ohm of gate
   resistance that does not scale with fingers, and the noise figure rose to
   3.6 dB. The LNA keeps the default mode, which has no gate resistance.
   Its 75 fingers in parallel have well under 1 ohm of gate resistance, and
   the wiring in the gate and source paths is estimated in note 1.13.

1.5 ngspice crash in a measure
   ngspice 45 crashes on ``meas sp X when s21=<earlier result>``. The decks
   avoid that form.

1.6 Current spread against the replica
   With bias_ref the LNA drew 2.86 mA at ss_cold and 4.84 mA at ff_hot,
   although bias_ref's output spans only 90.6 to 115 uA. The ratio of M1 to
   the replica ran from 31 to 44 against 37.5, because M1's drain followed the
   supply through the cascode, whose gate was on vdd, while the diode replica
   sat at its own Vgs. The replica now has a cascode of its own (XM5), and
   both cascode gates sit on ibias, about 0.19 V above the replica gate
   through XRs. With the drawn core the drain current holds at 3.29 to
   4.38 mA over the corners and crossings and 3.56 to 3.98 mA over 8 mismatch
   samples at tt. M1's drain sits near 0.2 V.

1.7 Cascode gate bypass
   With the cascode gate off the supply, a 2 pF bypass (33 ohm at 2.4 GHz)
   cost 0.4 dB of gain. It is 4 pF.

1.8 Level shift starving the reference
   A 0.3 V drop across XRs left bias_ref's output mirror without headroom at
   ss_cold, where the reference fell to 84 uA and the LNA to 3.05 mA. XRs is
   sized for about 0.19 V. The startup bench now loads bias_ref with the LNA
   itself, because a plain diode replica held ibias 0.2 V lower than the real
   load does.

1.9 Stability of the drawn core
   The first extracted LNA gave mu of 1.085. Full-height Metal2 on the finger
   columns coupled 77 fF from M2's drain to casc. The main devices now carry
   only short staggered pads in their strap bands, the coupling is 40 fF, and
   mu is 1.12 or more.

1.10 Gain of the drawn core (open)
   The extracted LNA gives about 1.1 dB less S21 than its schematic. In a test
   copy 0.5 dB came from the 17.6 fF from casc to gate and 0.26 dB from drain
   to gate, and the added drain capacitance moves the output resonance low.
   Ld was not re-tuned for the drawn drain load.

1.11 DC current of the drawn core
   The source and drain bands were 0.8 um Metal3, 5.5 mA/um at the 4.38 mA
   of ff_hot against the 2 mA/um of the kit's technology LEF, and the source
   left the cell on one Via3 cut (11 mA against 0.4 mA). Each band now
   carries Metal4 and Metal5 on continuous via fields, the source a 1.8 um
   TopMetal1 strap and the drain a TopMetal1 landing, every finger column
   has two stacked Via1 and Via2 cuts, and Metal4 risers join the two casc
   bands of each block. The table below is computed from the dimensions in
   layout/lna_core.tcl and the cut counts of its GDS, for 4.38 mA (58.4 uA a
   finger, 116.8 uA a shared column). Where layers run in parallel, each
   carries its share by conductance. The LEF gives no limit for Cont, and
   its limits for the others are Metal1 1 mA/um, Metal2 to Metal5 2 mA/um,
   TopMetal1 15 mA/um, 0.4 mA a Via1 to Via4 cut and 1.4 mA a TopVia1 cut.

   .. list-table::
      :header-rows: 1

      * - Net
        - Layer
        - Width or cuts
        - Current (mA)
        - Density
      * - src, drain, casc columns
        - Cont
        - 10 a column
        - 0.117
        - 0.012 mA a cut
      * - src, drain, casc columns
        - Metal1
        - 0.26 um
        - 0.117
        - 0.45 mA/um
      * - src, drain, casc columns
        - Via1
        - 2 a column
        - 0.117
        - 0.058 mA a cut
      * - src, drain, casc columns
        - Metal2 pad
        - 0.20 um
        - 0.117
        - 0.58 mA/um
      * - src, drain, casc columns
        - Via2
        - 2 a column
        - 0.117
        - 0.058 mA a cut
      * - src
        - Metal3, Metal4, Metal5
        - 0.8 um each
        - 0.31 each
        - 0.39 mA/um
      * - src
        - Via3, Via4
        - 226 each
        - 4.38
        - 0.019 mA a cut
      * - src
        - TopVia1
        - 56
        - 4.38
        - 0.078 mA a cut
      * - src
        - TopMetal1 strap and pin
        - 1.8 um
        - 4.38
        - 2.43 mA/um
      * - drain
        - Metal3, Metal4, Metal5
        - 0.8, 1.28, 0.8 um
        - 3.77
        - 1.31 mA/um
      * - drain
        - Via3, Via4
        - 232 each
        - 4.38
        - 0.019 mA a cut
      * - drain
        - TopVia1 at the landing
        - 10
        - 4.38
        - 0.44 mA a cut
      * - drain
        - TopMetal1 landing and pin
        - 1.8 um
        - 4.38
        - 2.43 mA/um
      * - casc
        - Metal4 riser, 4 Via3 cuts an end
        - 0.73 um
        - 0.73 at most
        - 1.00 mA/um, 0.18 mA a cut
      * - casc
        - Metal3 bands and end link
        - 0.8 um
        - 0.73 at most
        - 0.91 mA/um

1.12 Drain strap coupled to the gate
   A full-length TopMetal1 drain strap raised drain to gate from 1.68 to
   3.30 fF, and S21 of the extracted LNA at ff_hot fell from 13.39 to
   12.96 dB (lna_ac). The drain keeps TopMetal1 only at its landing, the gate
   rail no longer crosses the cascode row, the input cmim is fed from the left
   end of the gate strap, and a Metal5 shield on vss lies between the drain
   strap and that cmim. Drain to gate is 1.95 fF and S21 13.24 dB.

1.13 Wiring resistance in the gate and source paths
   The gate rail met the input cmim on one Via4 cut and the gate strap on one
   Via3 cut, and the source left on one Via3 cut. Those paths held about
   33 ohm (typical via resistance) to 67 ohm (high corner) in series with the
   input, outside the capacitance-only extraction. The gate feed now has six
   cuts at each level and joins the strap through 13 Via3 cuts. Estimated by
   hand from the script's dimensions, with Metal1 at 0.135 ohm/sq, Metal2 to
   Metal5 at 0.103 ohm/sq, TopMetal1 at 0.021 ohm/sq and 9 to 20 ohm a Via1
   to Via4 cut, about 6 to 10 ohm is left in the gate path and 0.6 to 1.0 ohm
   in the source path. That adds 0.14 to 0.22 to the noise factor referred to
   the 50 ohm source, so the extracted noise figures read 0.3 to 0.5 dB low.
   Most of what is left is the six-cut gate feed.

1.14 Pre-charge switch at ss_cold
   At ss_cold and 1.08 V the pre-charge pulse lasts 417 ns and takes the
   switch's gate to 1.080 V, while the LNA gate sits at 0.554 V and the
   replica at 0.630 V. The switch sees 0.526 V from gate to source against a
   threshold of 0.555 V, so it conducts in weak inversion at about 18 kohm,
   no better than the gate filter resistor. The LNA gate settles within 5 mV
   in 485 ns with it and 503 ns without it, because the replica node itself
   rises over about 250 ns, and the wake rows are met there with over 600 ns
   to spare. A PMOS or transmission-gate switch would need the inverted pulse
   from bias_ref and is left for a later revision.

1.15 Dummy fingers beside the replica
   M1's 25-finger blocks end beside the replica without dummy fingers. The
   extracted devices carry no diffusion-length or well-proximity parameters,
   so dummies would change no simulated figure, and they would lengthen both
   rows by about 3 um and add source and drain capacitance. The replica's own
   edge, a single finger on its own diffusion, matters more to the current
   ratio than M1's two edge fingers out of 75. They are not drawn.

1.16 Pre-charge switch loading the gate
   In the en-edge wake runs at ff_hot the tone gain sat 1.4 dB under its
   final value until the pre-charge pulse ended at about 335 ns, so the
   settling time there was the pulse's length. The pre-charge level was not
   the cause, because the switch joins the gate to the replica node and R1
   carries no DC current. The switch's on-resistance, with XCf behind it,
   loaded the gate at 2.4 GHz. With pchg held high, the LNA's S21 at
   2.43 GHz fell by 1.45 dB at ff_hot and 0.32 dB at tt with the 2 um
   switch (a copy of the lna_ac deck on the extracted core of d3e975c). The
   switch is now 0.5 um wide, and the lna_ac bench gives a fall of 0.33,
   0.06 and 0.00 dB at ff_hot, tt and ss_cold (s21_pchg_2430_db against
   s21_2430_db, extracted core of 925c542). The en-edge wake runs on that
   core settled in 91.8 ns at ff_hot, 180.8 ns at tt and 378.0 ns at
   ss_cold, against 315 and 344.5 ns at ff_hot and ss_cold before. At
   ss_cold the narrow switch conducts in weak inversion at about 70 kohm,
   so the gate follows the replica through R1 alone, 34 ns later than with
   the 2 um switch and 622 ns inside the limit. The generator's source and
   drain metal2 at 0.5 um width comes within 0.19 um of its gate contact's,
   so the layout places the switch's Via1 and Metal2 below the device.

2. Resonator and tuning DAC
---------------------------

2.1 Dead zone of the switch tree
   A transmission gate near mid-rail measured 16 kohm at ss_cold, and vtune
   did not settle within 1.1 us. The tree devices were widened from 6u/24u to
   12u/48u, the stub bypass was cut from 20 to 16 pF and the stub coil was
   lengthened to 1.04 nH to keep the coupling.

2.2 Loss at the slow corners
   The external Q of a series tap goes as the inverse square of its capacitance,
   so at cmim -10% the band narrowed to 7.7% and the resonator lost 10.2 dB. A
   larger cross-coupling capacitor (114 fF) and a larger tap (211 fF) balance
   slow-corner loss against fast-corner bandwidth.

2.3 Low end of the band at ss_cold
   The first cut could not reach 2.36 GHz at ss_cold. MOSCAP width and node
   cmim were added, then the banks were tapered and the levels moved by one
   string unit, which also brought the largest step from 29.5 to 23.6 MHz.

2.4 MOSCAP quality factor
   The kit's quasi-static PSP model leaves out the channel resistance of the
   MOSCAPs, so their simulated Q of about 400 is too high. A hand estimate for
   l = 0.35 um gives about 70. The loss figures are optimistic by that
   difference until a distributed model or a measurement is available.
   Note 2.8 bounds it from the other side.

2.5 Tuning span lost to extraction
   On the first schematic the highest code at ff_hot centred at 2.494 GHz and
   reached the 2.50 GHz channel only through the coverage tolerance. The first
   extraction of the drawn core put 22.5 fF on node_a and node_b against the
   10 fF estimate, about 15 fF of it from the generator's own MOSCAP fingers,
   and the extracted devices drop the kit's estimated layout capacitance
   (pre_layout=0). The top code at ff_hot fell to 2.464 GHz. The MOSCAP width
   went from 52 to 56.5 um a node, code 0 moved one string unit down, and the
   node cmim was cut from 54 to 42 fF on the schematic and then to 28 fF on
   the extracted cores, in two steps because the drawn LNA moved the span
   down once more. The span now reaches 2.515 GHz and 2.345 GHz with 11 to
   12 MHz to spare at ff_hot and ss_hot.

2.6 Double step at ss_cold
   A first attempt spread the top four codes over two string units each. At
   ss_cold the C-V curve is still steep near 0.9 V, and that step was 32 MHz.
   Only code 0 now takes a double step, which reaches the band only at ff,
   where the curve is flat.

2.7 Depletion floor at ff_hot
   At ff_hot the banks are at their depletion floor at code 0, and code 0 to 1
   moved the centre by only 6 MHz. Moving the code window no longer raised the
   top of the span. Only the fixed capacitance and the MOSCAP minimum set it,
   so the node cmim is the lever there.

2.8 MOSCAP loss in the kit's RF mode
   The kit's rfmode=1 turns on the non-quasi-static channel, adds a fixed
   40 ohm gate resistance to each instance and uses a card with about 15% more
   gate capacitance. With it on the ten MOSCAPs, one tune run at ss_hot on the
   final schematic (both cores as schematics) gave the figures below against
   the same run in the default mode.

   .. list-table::
      :header-rows: 1

      * - MOSCAP mode
        - Gain (dB)
        - Rejection low / high (dB)
        - Lowest / highest centre (GHz)
        - Largest step (MHz)
      * - default
        - 5.32
        - 14.53 / 12.32
        - 2.382 / 2.837
        - 20.9
      * - rfmode=1
        - 3.13
        - 11.52 / 8.27
        - 2.318 / 2.801
        - 24.5

   On the schematic each sub-bank is one instance of five fingers, so it gets
   the whole 40 ohm. In the extracted core every finger is an instance of its
   own with its own 40 ohm, about 8 ohm a sub-bank, which is still above the
   15 to 20 ohm a finger that a silicided gate 2.8 um wide and contacted at one
   end has. A script outside CI, since replaced by the tune bench itself, reran the tune bench on the netlists of a
   sign-off run with rfmode=1 on every MOS finger of the extracted
   resonator_core. Run on the sign-off run of commit
   64c187a, it gave the figures below, and every tune row holds at every
   corner under the bound.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Coverage (MHz)
        - Gain (dB)
        - Rejection low / high (dB)
        - Lowest / highest centre (GHz)
      * - tt
        - 13.36
        - 5.20
        - 13.48 / 13.16
        - 2.163 / 2.652
      * - ss_cold
        - 14.04
        - 4.32
        - 11.99 / 11.49
        - 2.253 / 2.761
      * - ss_hot
        - 12.86
        - 3.78
        - 11.69 / 10.82
        - 2.260 / 2.758
      * - ff_hot
        - 12.16
        - 5.67
        - 14.00 / 11.73
        - 2.090 / 2.551
      * - ss_cold_fastpass
        - 12.32
        - 6.37
        - 14.04 / 11.57
        - 2.145 / 2.568

   signoff's extraction writes no instance parameter, so the tune and model
   benches now set rfmode=1 on every MOS finger of the extracted
   resonator_core themselves (measure/netlist.py), and those are the signed
   figures. The bound above, with 10.82 dB of upper rejection at ss_hot and
   14.04 MHz of coverage at ss_cold, is what note 2.9 started from.

2.9 Rejection and coverage in the RF mode
   With rfmode=1 on every MOSCAP finger of the extracted core, the lowest
   codes lost most of their peak, because a 2.8 x 0.35 um finger has a Q of
   17 at the steepest point of its C-V curve, and the mode raises a finger's
   C ratio from 2.9 to 3.5, which steepened the in-band steps to 28 and
   30 MHz at ss_cold and ss_cold_hv. The fingers are now 0.25 um long (Q of 38
   at the steepest point, C ratio 2.9), the sub-banks 23.2, 13.9, 14.55,
   14.45 and 24.45 um a node with the outer banks the largest, because the
   ends of the summed curve flatten, and the DAC levels sit on string nodes 3,
   8, 13, 18 and 23 in place of 7, 10, 13, 16 and 19, so the summed curve
   spreads over more codes. The node cmim went from 28 to 6 fF to re-centre
   the span. Over the sign-off corners and the crossings the design targets
   of at least 11.5 dB of rejection, at most 12 MHz of coverage, at least
   3 dB of gain and a span reaching 2.515 and 2.345 GHz hold (README
   section 2, design notes section 5). vtune reaches 63% in 47 ns at ss_cold
   (resonator_sweep), against 60 ns before.

2.10 Cross-coupling against the two ends of the band
   On the new banks the 114 fF cross-coupling left 11.8 dB at the lowest tuned
   code at ss_hot, where the zero pair lies about 276 MHz either side of the
   centre and its notch is only 13 dB deep, while the top code at ff_hot has
   its upper zero 450 MHz above the centre. 9.6 and 10.5 um gave 9.5 and
   7.6 dB at ss_hot, and 7.3 um gave 15.4 dB there but 11.3 dB at the top
   code at ff_hot. 8.45 um (108 fF) balances the two (extracted netlist with
   the cmim edited, RF mode).

2.11 Finger count and finger length
   Ten fingers a sub-bank raised a wide finger's Q in strong inversion from 50
   to 64 at ss_hot, but the finger edges and straps moved the span 55 to
   70 MHz down (top code at ff_hot 2.478 GHz), more than the 6 fF node cmim can
   give back, so five fingers stay. Fingers of 0.22 or 0.2 um would need 15 to
   18 fF a node more than that reserve to re-centre, by a fit of the centre
   to extracted tune runs, and were not drawn.

3. Bias reference and sequencer
-------------------------------

3.1 Current spread
   A beta multiplier in strong inversion spread from 84 to 200 uA over the
   corners. A core near weak inversion with a bleed resistor that cancels the
   PTAT rise holds 91 to 115 uA.

3.2 Supply sensitivity
   The supply-ramp case settled in 565 to 980 ns, because the current still
   rose 8% between 90% and 100% of the supply. NMOS cascodes on the core remove
   the drain-voltage dependence.

3.3 Power-down leakage
   The four-fold NMOS of the multiplier leaked 2.5 uA at ff_hot. A footer
   switch cuts it to 0.17 uA.

3.4 Start-up held half on
   At ff, cold and 1.32 V a weak pull-up and the sense device balanced, so the
   start-up stayed half on and bias_ok never rose. The start-up is now
   NOR(detector, enable) with no static sense path.

3.5 Copy mismatch
   Mirror copies with narrow fingers (3.1 um against 12.5 um) had a 36 mV higher
   threshold and carried half the current. Every copy now keeps the core's
   finger width.

3.6 Early bias_ok
   A detector fed from the PMOS gate released at 13% of the current on the
   supply ramp, and one fed from the unit device read the start-up injection as
   current. Both detectors are now qualified by a supply sense.

3.7 Slow start-up
   Core devices of 100u/4u made start-up take 1 us. At 25u/1u it takes 112 to
   170 ns.

3.8 Early ready in the first wake run
   In the first wake run, ready rose 8 ns after bias_ok instead of about 29
   clock periods later. That run used a sequencer build made by hand before the
   Makefile rule existed, and the cause was not isolated. The Makefile now
   builds the logic simulation with its top module named
   (``-s wake_sequencer``), and ready has risen 29 to 30 periods after bias_ok
   in every run since.

3.9 Output mirror in triode at a crossing
   The first run of the crossings with the cascoded LNA replica as the load
   gave a start-up time of 989 ns after the 20 us supply ramp at ss, -20 C and
   1.08 V with fast resistors and slow capacitors. The core was settled, but
   ibias sat at 0.83 to 0.87 V and the output mirror had only 0.14 to 0.21 V
   across it, so the reference current rose 15% between 90% and 100% of the
   supply. The vgp devices were made twice as wide, which brought it to
   595 ns, and the level shift in the LNA went from 2.1 to 1.8 kohm, which
   brought it to 281 ns. The wider vgp node slows the en-edge start-up from
   about 130 to 150 ns at tt and to 256 ns at ss_cold.

3.10 Early bias_ok on a slow supply ramp
   On a 20 us supply ramp with en high, bias_ok could pulse high for 0.07 to
   2 us near 0.57 to 0.71 V, because the supply sense compared vdd less a
   drop of the reference current against an inverter and so passed whenever
   that current was low. A pulse longer than the 29 counted periods could
   raise ready before the supply was up. A detector with a bias of its own
   replaces the sense. Its trip point is the gate voltage of a
   weak-inversion device plus a drop proportional to temperature, both
   scaled to the supply by rppd ratios, with about 5 mV of hysteresis, and
   it is off in power-down. The supply bench at the five corners gave 0.926
   to 1.039 V on a 20 us ramp, 0.924 to 1.037 V on a 1 ms ramp and 0.910 to
   1.024 V through a dip to 0.7 V (schematic bias_ref, extracted LNA).

3.11 Trip point of the first supply detector
   The trip point follows the NMOS threshold, so over the 80 corner
   combinations of the sweep it spans about 0.82 V (ff, -20 C) to 1.07 V
   (ss, 85 C, fast resistors). At the high end bias_ok rises only 11 mV
   below the lowest specified supply, and no mismatch sample was run there.
   A trip point set by device thresholds spreads about 8% either way, so a
   detector that rises below 1.07 V and falls above 0.9 V at every
   combination needs a reference of its own, which bias_ref did not have.
   With the kit's mismatch libraries at ss_hot, 2 of 16 samples never
   tripped at 1.08 V, and at ff_hot 4 of 16 gave a dip figure under 0.9 V.
   The detector was replaced by the pnp comparison of note 3.17.

3.12 Detector tuned on unequal finger widths
   The first tuning drew the detector's devices as single fingers of 4, 16
   and 64 um. Once the fingers were matched, the trip point fell to 0.64 V
   at tt. The narrow finger's higher threshold is now kept on purpose (XMV5
   is one 4 um finger against 16 um fingers) and the resistor chain was
   tuned again.

3.13 Start-up time at ss, 85 C, 1.08 V, fast resistors
   The sweep of all 80 combinations gave 492 ns on the 20 us supply ramp,
   against 400 ns. The output current was still 8% low at 90% of the supply,
   because the output mirror had only 0.16 V across it. Widening the vgp
   devices by 1.5 times helped by less than 1%. Drawing them at 1 um length
   and twice the width, with the same gate area, brought that combination to
   142 ns, and the worst combination is now 188 ns (ss, -20 C, 1.08 V, slow
   resistors).

3.14 Reference current outside its window at ss, 85 C, 1.32 V
   The same sweep gave 130.6 uA, above the bench's 70 to 130 uA window, so no
   start-up figure was printed. An output ratio of 9.4 (300 fingers)
   centres the current at 78 to 125 uA over the combinations, and the LNA
   draws 3.10 to 4.28 mA at the five corners.

3.15 Power-down leakage of the 1 um vgp devices
   At 1 um length the vgp devices raised the macro's power-down current at
   ff_hot from 1.77 to 4.26 uA. A PMOS header on a rail of their own, shared
   by every vgp device so that the mirror ratios are unchanged, brought it to
   2.70 uA at 0.13 um length and 2.31 uA at 0.3 um. A 0.5 um header gave no
   further gain.

3.16 Time step too small on the 1 ms ramp
   At ss, 85 C with fast resistors the supply bench's transient stopped at
   the detector's trip point. The bench uses gear integration.

3.17 Supply detector on a pnp comparison
   The detector compares two taps of a network of pnpMPA emitters and rppd
   legs on a rail of its own (sup_v). sup_a is 0.95 of the emitter voltage
   of XQV1, one unit device. sup_b weighs the supply by about a fifth
   against the emitter of a bank of sixteen units. The taps cross where the
   supply is about 0.77 VBE plus a multiple of the emitter difference,
   which is flat in temperature and lies below the bandgap voltage. A
   divided supply compared with a bandgap voltage would trip at 1.2 V or
   more. The comparison sees the supply with a gain of about 0.17, so the
   comparator's offset reaches the trip six times larger, and its input
   pair is 64 um2 a side. Below bipolar conduction both taps are resistive
   dividers with sup_a above sup_b, so a low supply or an unstarted
   detector reads low. The comparator is off in power-down, and a
   0.5/20 um PMOS keeps the rail near 0.6 V so that the branches start
   near their working point.

   A copy of the cell with a meter in its rail gave a detector current of
   6.5, 4.3, 5.4 and 9.5 uA at tt, ss_cold, ss_hot and ff_hot, and 0.80,
   0.62, 0.49 and 0.97 uA in power-down. After an en edge with the supply
   up, sup_n falls 53 to 105 ns after en, before the current detectors
   (71 to 151 ns), so bias_ok rises when it did before, 72 to 154 ns after
   en at the five corners. From a 100 ns supply ramp the detector starts
   from zero and decides about 280 ns after the ramp at ss_cold, after the
   current detectors (note 3.20).

3.18 Rising trip with pnpMPA's saturation current scaled
   The kit's hbt corners scale pnpMPA's saturation current by 0.87 and 1.13
   only, and its mismatch library gives pnpMPA no draw, so the simulated
   trip spreads less than silicon will. benches/hbt_spread.toml scales each
   corner's value of sgp_mpa_is by 0.5 and 2 (``make hbt``), and its vbe
   bench shows that the override reaches the model. VBE at 1 uA moves by 15
   to 22 mV either way. The figures below are from ``make hbt`` at commit
   46b0f6e (schematic bias_ref, extracted LNA).

   .. list-table::
      :header-rows: 1

      * - Corner
        - VBE nominal, x0.5, x2 (mV)
        - x0.5: 20 us, 1 ms, dip (V)
        - x2: 20 us, 1 ms, dip (V)
      * - tt
        - 737.6, 755.8, 719.4
        - 0.984, 0.977, 0.931
        - 0.956, 0.948, 0.901
      * - ss_hot
        - 643.2, 664.9, 621.5
        - 0.994, 0.985, 0.938
        - 0.961, 0.952, 0.904
      * - ff_hot
        - 640.8, 662.5, 619.1
        - 0.996, 0.987, 0.939
        - 0.963, 0.954, 0.905
      * - ss_cold
        - 812.2, 827.5, 796.8
        - 0.986, 0.979, 0.938
        - 0.959, 0.952, 0.910

   Every trip stays in the window, with 4 mV to spare at the high end and
   1 mV at the low end.

3.19 Static hysteresis under 15 mV at the hot corners (open)
   On 400 us ramps the rising trip lies from 0.9625 to 0.971 V and the
   falling trip from 0.9466 to 0.9582 V, so the static hysteresis is 15.9,
   17.8, 12.4, 12.9 and 17.8 mV at tt, ss_cold, ss_hot, ff_hot and
   ss_cold_fastpass, and 18.5 mV at ff, -20 C. The row bias_ok_hysteresis
   takes the rising trip on the 20 us ramp less the dip figure, 46 to
   58 mV, which adds the detector's lag on the dip's 1 us edge. Each
   millivolt of static hysteresis costs about one of the dip figure, whose
   worst value over the sweep lies 6 mV above 0.90 V, and 4 mV above it
   at tt with 8 mismatch samples (0.9039 V at sample 8, supply bench at tt
   on the cells of efe1b1c), so the static hysteresis is left at 12.4 mV. The hysteresis switch XMV10 shorts a
   51 kohm segment of the emitter divider.

3.20 Ready after a supply ramp with the new detector
   With the count at 27 periods, ready_time_ramp rose from 1064.7 to
   1128.3 ns at ss_cold, because on the 100 ns supply ramp the detector
   decides after the current detectors. The count is now 24 periods. The
   wake runs at ss_cold at commit 46b0f6e then gave ready 1034.6 ns after
   the ramp and 999.7 ns after an en edge, with the gain settled at 374.8
   and 378.0 ns, so ready rises at least 590 ns after the gain settles.

3.21 Detector that read good at a low supply
   Four cuts of the detector read good below the trip. With no ground leg
   on the bank's emitter, sup_b sat at the supply while sup_a was divided,
   until the pnp devices conducted. Between 0.45 and 0.6 V both first-stage
   outputs sat together, and a second stage with a fixed sink let the sink
   win. An inverter skewed by a long NMOS was weaker than intended at ss,
   -20 C and 0.5 V, because the short PMOS had the higher threshold.
   Capacitive leads on the mirror node and on the emitters read good for up
   to 200 ns after an en edge at 0.90 V. The bank now has its ground leg,
   the second stage compares copies of both first-stage nodes with a 1.5
   times skew toward low, the sup_n inverter has a long PMOS and a short
   NMOS, and the capacitive leads were removed. An en edge at 0.90 and
   0.93 V never takes bias_ok high at six corners, nor at 0.93 V with 8
   mismatch samples at ss_hot and ff_hot.

3.22 Comparator headroom at ss, -20 C
   With the inputs near 0.76 V and a 2 um long PMOS mirror, the input pair
   kept under 0.1 V at ss, -20 C, and the trip rose by up to 25 mV at fs and
   ss, -20 C. A 16/1 um mirror and a 16/4 um pair restored the headroom.

3.23 Detector lag on the dip
   A 3.4 Mohm ground leg carried about 0.65 pF of substrate capacitance,
   with a mode of 200 to 300 ns, and a comparator at about 1 uA took 100 to
   150 ns to leave the rail. bias_ok then stayed high down to 0.7 V, or rose
   again at the bottom of the dip. The legs were halved, their upper parts
   lie over an n-well tied to sup_v, a 24 fF cmim joins sup_b to sup_v, and
   the comparator runs its pair in weak inversion on a 2 uA resistor tail
   with a 0.4 uA second stage. A one-shot that held bias_ok low after a
   dip retriggered on its own node and was dropped.

3.24 Hysteresis that moved the low-supply margin
   Shorting 270 um of the emitter divider moved sup_a by 10 mV at 0.6 V,
   against a 12 mV margin there, and switching the first stage's current
   gave 21 to 42 mV of hysteresis over the corners. A switched 100 um
   segment replaced both.

3.25 Start of the detector from zero and its power-down
   With the rail off in power-down, sup_b and the bank's emitter took 150
   to 300 ns to settle after an en edge, later than the current detectors.
   The keep-alive PMOS brings that to 53 to 105 ns for under 1 uA. A
   power-down pull-up on the output forward-biased the PMOS drains on sup_v
   and drew 4 uA, so the output is high when the supply is good, held low
   in power-down, and the tail has a footer of its own.

3.26 Emitter voltage in a scratch subcircuit
   In scratch subcircuits with a .param line of their own, the pnpMPA
   emitter sat at 0.41 V in place of 0.75 V. The cause was not found. The
   cell has no such line, and the vbe bench reads 737.6 mV at 1 uA at tt.

4. Benches
----------

4.1 Transient time of the wake bench
   With the project's reltol of 1e-4, 40 ns of the wake transient took 41 CPU
   seconds, which would be 25 CPU minutes a case. The wake bench sets reltol to
   1e-3 in its own deck and limits the step to a sixteenth of the carrier
   period. Its tone gain after ready then lies 0.1 dB under the AC gain at
   typical.

4.2 Two wake cases in one bench
   The en-edge and supply-ramp cases ran one after the other in one command,
   about 25 CPU minutes a corner, which set the wall time of CI. They are now
   the benches wake and wake_ramp, which signoff runs side by side. The ramp
   case took 683 CPU seconds at tt on the schematic.

4.3 Extraction with merged fingers
   Magic's own extraction lists every finger as a device, which doubles the
   devices of a wake transient. An extraction with Magic's ext2spice merge
   option was tried. Magic drops the rppd bodies of a hierarchical GDS, the
   merged MOS lines lacked pre_layout=0 (so the span sat 40 MHz low), and with
   both mended the AC sweep of one corner had not finished after 5 CPU minutes
   against 50 s with signoff's extraction. The benches use signoff's own
   extraction, and the benches without the RF mode merge the fingers in the
   copy they simulate (note 4.4).

4.4 Finger devices in the wake transient
   The wake cases took 1,180 to 1,410 CPU s a corner with the cores
   extracted, against a budget of 600 s. measure/netlist.py now writes every
   group of fingers that share all four nets, w and l as one device with m
   and the mean junction areas of its fingers, keeping apart any finger
   whose junctions the kit computes itself. lna_core goes from 155 MOS to 5
   and resonator_core from 50 to 15. The wake, iip3, startup and powerdown
   benches simulate that copy. Against the unmerged runs of commit f5022c1,
   the wake figures at tt and ss_cold moved by at most 0.004 ns and 0.01 dB
   (settled 153.047 against 153.046 ns at tt, 368.815 against 368.819 ns at
   ss_cold, tone gain 6.299 and 5.698 dB in both), and the wake case took
   654 to 696 CPU s with the machine fully loaded. The tune bench
   keeps the MOSCAP fingers apart for the RF mode and merges only the LNA.

4.5 Wake transient above its budget
   Four further attempts did not bring a wake case under 600 CPU s without
   moving its figures. reltol 2e-3 in place of 1e-3 cut the rejected time
   points from 26% to 1% and the CPU to 537 to 586 s, but moved the settling
   time at ss_cold by 17.8 ns and the tone gain by 0.18 dB, so it was
   dropped. A step of a twentieth of the carrier period (700 to 749 s),
   the KLU solver (no gain) and looser abstol and vntol (770 s at ss_cold)
   gave nothing. What is left is the DAC's 143 and bias_ref's devices, about
   90% of the PSP instances, which every time step evaluates. The CPU time
   of one run also varies by about 30% with the load on the machine
   (653 to 922 s for the same tt case). The measured figures of the sign-off
   run are in README section 7.

4.6 Operating points of the code sweep
   Every AC analysis of the code sweep solves its own operating point, and
   with bias_ref in the circuit each one went through dynamic gmin stepping,
   about 500 Newton iterations, which cost twice the AC sweep. The sweeps now
   solve one operating point first and give every node to the sweep as a
   .nodeset. At tt the tune bench then took 39 CPU s against 186 s, with
   every printed figure unchanged. KLU, which took a third off the AC
   factoring, cannot apply a .nodeset and stays only in the model's
   resonator block run. The sweep of every code steps 8 MHz from 1.96 to
   2.96 GHz, which moved no centre by more than 0.03 MHz against the 2 MHz
   grid, and the three tuned codes are swept again on the 2 MHz grid from
   1.8 to 3.2 GHz for rejection and match.

5. Crossings
------------

The crossings that the specification's ranges allow are the corners of
benches/crossings.toml, run by `make crossings`. They are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors
   * - ss_cold_hv
     - ss
     - 1.32 V
     - -20 C
     - wcs, bcs
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 85 C
     - bcs, wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs, wcs
   * - ss_cold_fastpass
     - ss
     - 1.08 V
     - -20 C
     - bcs, wcs
   * - ff_hot_slowpass
     - ff
     - 1.32 V
     - 85 C
     - wcs, bcs

The macro benches tune, stability, startup, powerdown and wake (en edge) were
run at each crossing with the cores extracted, the band cells from their
schematics, `band` low and the tune bench in the RF mode, by ``make
crossings`` on the cells and benches of commit 1740bb1. Every row was met,
except that the powerdown bench gave no figure at ss_cold_hv, where the
operating point with `band` high did not converge (note 9.14). With the
deck's iteration limit raised, that crossing gave 0.995 uA with `band` low
and 0.997 uA with it high. The worst figure of each row over the five
crossings is given below with its margin to the specification's limit, or to
the design target where one is named. The powerdown figure with `band` high
is at most 3.63 uA. The first run of the same benches at commit ec0ef2a
missed bias_startup at ss_cold_fastpass (989 ns), which note 3.9 mends. That
crossing is now a corner of the sign-off itself. The run of commit efe1b1c,
before the telemetry band, met every row as well.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Worst
     - Crossing
     - Margin
   * - tune
     - coverage_mhz
     - 9.41 MHz
     - ss_cold_hv
     - 2.6 MHz under the 12 MHz target
   * - tune
     - span_high_ghz (lowest)
     - 2.5806 GHz
     - ff_hot_lv
     - 66 MHz over 2.515 GHz
   * - tune
     - span_low_ghz (highest)
     - 2.2654 GHz
     - ss_cold_hv
     - 80 MHz under 2.345 GHz
   * - tune
     - step_mhz
     - 22.7 MHz
     - ss_cold_hv
     - 7.3 MHz under 30 MHz
   * - tune
     - gain_db
     - 3.64 dB
     - ff_hot_slowpass
     - 0.64 dB over the 3 dB target
   * - tune
     - rej_low_db, rej_high_db
     - 14.63 dB, 11.90 dB
     - ff_hot_lv, ss_cold_fastpass
     - 3.13 dB, 0.40 dB over 11.5 dB
   * - tune
     - nf_db
     - 2.87 dB
     - ff_hot_slowpass
     - 4.1 dB
   * - tune
     - s11_db
     - -13.38 dB
     - ff_cold
     - 6.4 dB
   * - stability
     - mu_min
     - 1.111
     - ss_cold_hv
     - 0.111
   * - stability
     - id_ma
     - 3.32 to 4.05 mA
     - 
     - within 12% of 3.75 mA
   * - startup
     - settle_ns
     - 171 ns
     - ss_cold_fastpass
     - 229 ns
   * - powerdown
     - idd_ua
     - 3.58 uA
     - ff_hot_slowpass
     - 1.42 uA
   * - wake
     - settle_ns
     - 362 ns
     - ss_cold_fastpass
     - 638 ns
   * - wake
     - ready_ns
     - 983 ns
     - ss_cold_fastpass
     - 217 ns
   * - wake
     - ready_margin_ns
     - 590 ns
     - ss_cold_fastpass
     - 590 ns
   * - wake
     - tone_gain_db
     - 4.51 dB
     - ff_hot_slowpass
     - 7.5 dB

5.1 Every corner combination
   ``make sweep`` runs startup, powerdown, stability and supply at all 80
   combinations of process (tt, ss, ff, sf, fs), supply (1.08, 1.32 V),
   temperature (-20, 85 C), resistors and capacitors (bcs, wcs) of
   benches/sweep.toml, and tune at the 32 that push the span's ends (ff and
   fs with capacitors wcs, ss and sf with capacitors bcs). The record is
   doc/records/sweep.csv, every figure at every combination, written by
   tools/results_table.py. The run at commit 376034f, whose cells and
   benches are those of 46b0f6e, met every row at every combination, and
   the worst figures are below (cores extracted, bias_ref and tune_dac
   schematic).

   .. list-table::
      :header-rows: 1

      * - Figure
        - Worst
        - Combination
      * - startup.settle_ns
        - 186.4 ns
        - ss, 1.08 V, -20 C, res wcs, cap wcs
      * - powerdown.idd_ua
        - 3.28 uA
        - ff, 1.32 V, 85 C, res bcs, cap bcs
      * - stability.mu_min
        - 1.119
        - ss, 1.32 V, -20 C, res wcs, cap bcs
      * - supply.ramp_20us_v (highest, lowest)
        - 0.9835 V, 0.9718 V
        - ss, 1.32 V, 85 C, res bcs, cap bcs; ff, 1.08 V, -20 C, res wcs, cap wcs
      * - supply.ramp_1ms_v (highest, lowest)
        - 0.9740 V, 0.9651 V
        - ss, 1.32 V, 85 C, res bcs, cap bcs; sf, 1.08 V, -20 C, res wcs, cap wcs
      * - supply.dip_v
        - 0.9063 V
        - ss, 1.32 V, 85 C, res wcs, cap bcs
      * - supply.hysteresis_mv
        - 42.5 mV
        - fs, 1.08 V, -20 C, res bcs, cap wcs
      * - tune.coverage_mhz
        - 9.71 MHz
        - ss, 1.08 V, -20 C, res bcs, cap bcs
      * - tune.gain_db
        - 3.55 dB
        - sf, 1.08 V, 85 C, res wcs, cap bcs
      * - tune.rej_low_db, rej_high_db
        - 11.67 dB, 11.54 dB
        - sf, 1.08 V, -20 C, res bcs, cap bcs; fs, 1.08 V, 85 C, res bcs, cap wcs
      * - tune.s11_db
        - -8.27 dB
        - ff, 1.08 V, -20 C, res wcs, cap wcs
      * - tune.span_high_ghz (lowest)
        - 2.5258 GHz
        - ff, 1.32 V, 85 C, res wcs, cap wcs
      * - tune.span_low_ghz (highest)
        - 2.3296 GHz
        - ss, 1.08 V, -20 C, res bcs, cap bcs

   The earlier run, at commit 139831c with the first supply detector and
   the 2 um pre-charge switch, gave a power-down current of 2.31 uA at most.
   The pnp detector adds up to 0.97 uA in power-down (note 3.17).

   Before bias_ref was mended, the same startup sweep gave 492 ns at ss,
   1.08 V, 85 C with fast resistors, and printed no figure at ss, 1.32 V,
   85 C, where the reference current left the bench's window (notes 3.13
   and 3.14).

Before the cores were drawn, the block benches were run at four of these
pairings with a bench current mirror in place of bias_ref (lna_ac and
stability, S21 14.4 to 16.3 dB, mu 1.18 or more), with the resonator alone
(resonator_sweep, band covered at each, largest step 24.6 MHz, loss up to
9.12 dB) and with bias_ref alone (startup, 108.5 to 156.4 ns). Those runs
were on the first-cut schematics and are kept only as history.

6. Layout
---------

6.1 Device placement
   The kit's Magic generators reset the box before they draw, so a device does
   not land at the box. Each device is drawn in a cell of its own and placed
   by getcell.

6.2 Guard ring against the gate pad
   With the bottom gate contact off, the MOSCAP generator puts its guard ring
   0.22 um from the gates, and pSD.j asks for 0.30 um. set_y_to_guard moves the
   ring out by 0.15 um.

6.3 TopVia1 enclosure
   Magic places TopVia1 cuts 0.37 um inside the via box, and TV1.d asks for
   0.42 um of TopMetal1. TopMetal1 is grown by 0.1 um around every TopVia1
   stack.

6.4 rppd without EXTBlock
   Magic writes rppd without the EXTBlock layer, so the kit's decks see no
   resistor. layout/extblock.py adds it over every rppd body after Magic.

6.5 Node capacitance of the first floorplan
   The first resonator floorplan put the MOSCAP rows on the pitch of the level
   bypass cmim, with a 100 um Metal5 spine, and node_a carried 29.4 fF. The
   sub-banks are now stacked under the taps with the level nets fanned out to
   their cmim, and node_a carries 22.5 fF (node_b 22.3 fF).

6.6 Open resistor end in the LNA
   A via box that snapped to 0.195 um produced no Via2 cut, and LVS found one
   end of XRs open. Via boxes are 0.24 um.

6.7 Magic's own rules in the LNA
   Magic's check found Via4 too close to a MIM bottom plate (MIM.i), a
   TopMetal1 notch at a via stack and Metal2 under minimum area on the single
   finger gate bars. The vias were moved out onto tabs and the metal padded.

6.8 Floating net beside res_in
   The extracted resonator_core holds a net of 3.09 fF to vss, 0.05 fF to
   res_in and 0.01 fF to vlev1, which signoff ties off with its 1e15 ohm
   resistor. It is the body of the 19 x 0.5 um rppd bleed, which Magic
   extracts as a node of its own (type pres), not metal. The feed resistor's
   body (0.31 fF) and the four rppd bodies of lna_core appear the same way.
   The layout is unchanged.

7. Sequencer bench and flow
---------------------------

7.1 Power grid wider than the core
   With a utilisation target of 20% the core was 52.9 um wide, and the flow
   stopped in the power grid step, because the stock TopMetal straps need
   about 54 um. The die is now fixed at 120 x 120 um with the core from 20 to
   100 um.

7.2 Two Icarus versions
   The machine has Icarus 12 in /usr/bin beside Icarus 13 in /usr/local/bin.
   Icarus 12 rejected array assignment patterns in the testbenches, and
   Icarus 13 rejected ``'{default: ...}``. The testbenches fill their arrays
   in loops and compile under both.

7.3 Asynchronous inputs without an input delay
   With only a max delay on en and bias_ok, check_setup reported two inputs
   without an input delay. A zero input delay on clk now anchors the bound.

7.4 Hold margin of the release stages
   After the clock tree the second release stage had 0.076 ns of hold slack
   at the fast corner, under the flow's 0.1 ns margin. The repair after the
   tree added one hold buffer, which leaves 0.131 ns with the 5% derate.

8. Verilog-A model
------------------

8.1 Small-signal LNA fitted with every element free
   A small-signal circuit of the LNA (Lg, input cmim, Cgs, Ls, gm, cascode
   and Cgd) with every element free matched the S-parameters within 0.1 dB
   but gave unphysical values (1.22 pF of input cmim against 4 pF drawn).
   With the drawn passives held, Cgs fell to 3 fF and Cgd rose to 0.27 pF,
   and a gm delay made the fit diverge, because 50 ohm S-parameters cannot
   pin down 15 elements. The LNA is now a behavioural two-port fitted in
   stages, the input from S11, the output from S22 and the gain from S21.

8.2 Drain-to-gate capacitance
   A feedback capacitance in the two-port left S22 2.6 dB and S12 30 degrees
   off, and it was dropped. The model has no reverse path.

8.3 Negative loss floor
   A linear fit of the node loss against the summed channel capacitance gave
   a negative floor, and ngspice stopped on the parameter's bound. The fit is
   now a non-negative least-squares fit.

8.4 OpenVAF names
   OpenVAF refuses array parameters and the names ``units`` and ``above``.
   Each sub-bank has its own named parameters, and the arguments were
   renamed.

8.5 Threads of the fit
   numpy ran two BLAS threads in the first fit. The model bench sets
   OPENBLAS_NUM_THREADS and OMP_NUM_THREADS to 1.

8.6 Choice of the model fault
   The model bench stops with an error when a leaf of the DAC tree is off the
   one-unit-a-code law, so a slip in the tree would crash the bench instead
   of moving a figure. The planted model fault is the DAC header drawn at a
   tenth of its width, which the DAC block run sees as a lower string top.

8.7 Model centre at the lowest codes
   Compared at every code, the model's centre lay 6 to 8 MHz above the
   transistors' at codes 29 to 31 at ss_cold with the 0.25 um fingers
   (7.79 MHz at worst, 7.00 MHz at ss_hot), against 5 MHz. The C-V law
   saturated at the oxide capacitance, while in the RF mode the capacitance
   at 2.43 GHz keeps rising in strong inversion as the channel resistance
   falls. An incline term, in F/V, that grows with the overdrive past the
   threshold brought the worst error to 5.00 MHz at ss_hot. The residual
   followed the ground term of the node fit, which was within 1.3 fF with one
   depletion share for all sub-banks. Each sub-bank now has its own share,
   the ground term is within 0.9 fF, and the worst error over the five
   corners is 4.23 MHz at tt (model bench, cores extracted).

8.8 Planted DAC fault without a figure
   With the new DAC levels, the planted dac_header fault leaves the top
   sub-bank in depletion over every code at ss_cold and ss_cold_fastpass, and
   the C-V fit stopped there, so the sign-off run of commit 1f2b79a counted
   the fault as not caught (a run without a figure is no catch). The model
   bench now gives a sub-bank whose capacitance does not rise over the codes
   a flat law. On a copy with the fault patched in, the model coverage is
   88.6 MHz at ss_cold and 6.6 MHz at ss_cold_fastpass, besides 54.3 MHz at
   ss_hot, so the row fails with a figure at every corner. The fit is
   unchanged wherever a sub-bank does turn on.

9. Telemetry band
-----------------

9.1 Telemetry-band resonator centred too high
   The first cut of resonator_low_core scaled the taps by 2.26, the ratio
   that keeps the external Q, and its span sat 22% above the telemetry
   blocks. Too little fixed capacitance was left on the nodes. Larger taps,
   a 31 fF node reserve and sub-banks of exactly three copies of each 2.4 GHz
   sub-bank device re-centred it, and the ss_cold span then reached 1.355 GHz
   against the 1.365 GHz it must pass (resonator_low_sweep bench).

9.2 Loss of a 10% telemetry passband
   With the coils at a Q of 15 and the 2.4 GHz resonator's fractional band of
   about 10%, the telemetry resonator lost 7.3 to 8.6 dB in 50 ohm. The taps
   (0.60 pF) and a 3.6 nH stub widen the band to 15 to 19%, which loses 4.0 to
   5.3 dB over the corners. The 300 MHz rejection offsets are 21% of the
   centre here, so the wider band still rejects at least 13.7 dB on each side
   (resonator_low_sweep bench, five corners, commit d78e2da).

9.3 Far skirt of the cross-coupling
   A 242 fF cross-coupling lifted the far skirt by feed-through and left
   6 dB of rejection above the band. At 218 fF, with the stub re-placed, the
   zeros sit near 1.13 and 1.75 GHz at code 16.

9.4 Tune net with both banks
   Through the first DAC tree both banks took the tune net's t63 to 106 ns at
   code 20 at ss_cold and 140 ns at ss_cold_fastpass, and the telemetry
   stub, fed through its own 14.7 kohm, settled with a t63 of up to 334 ns
   (34.7 mV off 1 us after the en edge at ss_cold_fastpass). Both devices of
   every transmission gate are weak near mid-rail at the slow corners. The
   tree is now three times as wide and the stub is fed through about 1 kohm.
   Scratch runs of the bench's wake deck at codes 8 to 24 gave a t63 of at
   most 67 ns on vtune and 78 ns on the telemetry node_s at ss_cold, and 75
   and 86 ns at ss_cold_fastpass. The resonator_low_sweep bench gives 56.5 and
   67.5 ns at its wake code at ss_cold (commit e8217ad).

9.5 Off capacitance of the LNA's band elements
   The switched gate-source cmim and the drain cmims of lna_band cost the LNA
   0.95 dB of 2.4 GHz gain and took its worst S11 to -7.5 dB before the coils
   were re-centred. With Lg 9.0 nH the project's lna_gain row read 12.74 dB
   at ff_hot, under its 13 dB. A shorter Lg moves the input match up, but it
   raises the LNA's gain 300 MHz above the band and costs upper rejection
   (9.74 dB at ss_cold with Lg 7.9 nH). Lg is 8.0 nH, Ld 5.95 nH, the
   gate-source switch 40 um and the series band switches 120 um in place of
   200 um, which hang less capacitance on the 50 ohm nodes. lna_gain reads
   13.21 dB at ff_hot, and the tune bench's upper rejection at least 11.44 dB
   (ff_hot, commit 169c36b). The estimated wire loads of the new cells, 5 fF
   of them on gin and on the drain, then took lna_gain to 13.11 dB at
   ff_hot. Ld at 5.55 nH in place of 5.95 nH moves the drain tank up and
   gives 13.22 dB, with the upper rejection at ff_hot at 12.23 dB (commit
   9a9e207).

9.6 Cross-coupling added at the band switch
   A 40 fF cmim from high_in to high_out, meant to pull the upper zero down,
   pushed both zeros away from the band instead, and took the upper rejection
   at ss_cold from 13.12 to 9.44 dB. It was dropped.

9.7 Model centre with the band switches
   With the band switches and the idle telemetry resonator in the front end,
   the model's centre lay 11.0 MHz from the transistors' at tt, and 13.2 MHz
   once the model had the switches. The model ran above the transistors at
   the low codes. The idle resonator's 1.5 pF level bypasses, 3.1 to 3.4 pF
   a level net in all, load the level nets that the 2.4 GHz resonator's even
   mode sees. The model bench now adds the idle resonator's capacitance on
   each level net, from an AC run of resonator_low at the middle code, and
   the worst error is 4.27 MHz at ss_cold (model bench, five corners,
   commit bfbc6e6).

9.8 Memory of the code sweep
   With both resonators in the kit's RF mode, ngspice kept every node of all
   32 AC plots of the code sweep and one tune run took 2.4 GB, so eight
   mismatch samples at once were killed. Each code's plot is now destroyed
   once written, which takes a run to 125 MB with the same figures. The wake
   transient saves only the vectors it writes.

9.9 Sequencer timing through the band input
   The first flow run gave -3.745 ns of setup slack on the path from band to
   ready. A set_max_delay to an output port also subtracts the port's output
   delay, so half a period less the 6.25 ns output delay left a negative
   budget. The path has its own bound of 0.3 of a period from band to ready.

9.10 Unknown band stages in the gate-level netlist (open)
   In Icarus with the kit's cell models the two band stages start unknown,
   because the clear leaves them alone. Where bias_ok is high before en, the
   clear is then unknown and the count stays unknown until the stages are
   clocked. The RTL reset test counts no unknown output. The gate-level
   netlist matters only in the wake bench's co-simulation, where two gated
   clock edges (47 ns at most) come before the earliest bias_ok at 72 ns.

9.11 Band fault that the telemetry rows barely catch
   The first planted band fault feeds the main band's input switch from the
   wrong select phase. In the telemetry band both input switches then
   conduct, and the 2.4 GHz resonator's input is held to vss through 5 ohm
   and its 35 ohm shunt switch. That costs the telemetry band only 4.4 to
   6.3 dB. Run by hand at tt before the wire loads were added, it left the
   telemetry gain at -0.66 dB, above the row's -3 dB. In the sign-off run
   of commit 3bb9fca the telemetry gain row caught it only at ss_cold and
   ss_hot (-3.10 and -3.03 dB), by 0.1 dB or less, and -1.39 dB at tt. The
   main band loses its input, and the main band's net_gain row reads -21.5 dB
   at tt. In that run the tune bench stopped at ss_cold and one other corner,
   because no code had a passband, and a run without a figure is no catch.
   The tune bench now prints the highest in-band S21 of any code as the gain
   when no code has a passband (-21.1 dB at ss_cold). A second planted fault
   feeds the telemetry resonator's input switch from the wrong phase, which
   leaves the LNA output on neither resonator in the telemetry band, and the
   telemetry gain row reads -27.1 to -28.4 dB at every corner.

9.12 Band change on transistors
   The band_change bench (`make band-change`, tt, commit 9a9e207) wakes the
   macro in the main band with a 1.43 GHz tone, then raises `band` at 1.2 us
   with en high. The output came within 1 dB of the telemetry band's AC gain
   5.2 ns after the band edge, ready fell 1.1 ns after it and rose again
   897.9 ns after it, 892.6 ns after the gain had settled, and the tone's
   final gain was 5.02 dB. The switches settle within a few carrier periods,
   because both resonators share the tune net and the idle one's MOSCAPs
   stay biased. The run took 379 CPU s. It is a make target outside CI.

9.13 Stability with band high (not a row)
   The stability bench ties `band` low. A copy of it with `band` tied high
   gave a least mu of 1.39 at ss_cold and 1.40 at tt from 0.1 to 10 GHz
   (commit 3bb9fca's cells). At ff_hot the bench's working-point check, which
   asks for S21 above 0 dB at 2.43 GHz, refused the run, because the LNA
   tuned to 1.41 GHz gives -0.06 dB there, so stability with `band` high is
   not checked at ff_hot.

9.14 Operating point with band high at ss_cold_hv
   At ss, -20 C, 1.32 V the powerdown deck's second transient, with `band`
   high, found no operating point: gmin and source stepping failed on the
   supply detector's pnpMPA, and the crossings run gave no power-down figure
   there. The same operating point converges within 1000 Newton iterations,
   so the deck sets itl1 to 1000. The figures at ff_hot are unchanged
   (3.600 and 3.652 uA).
