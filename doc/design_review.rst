.. ----------------------------------------------------------------------------
.. design_review.rst   Faults found in the plan and how they are covered
.. ----------------------------------------------------------------------------

Design review
=============

1. Findings on the plan
-----------------------

Each finding below is a concrete case that failed in the plan (Preselector
architecture) before design, with the fix that the circuits now carry and the
bench figure or test that covers it. Severity is high where a binding row fails
at every corner, medium where one corner or one mode fails.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - One inversion MOSCAP on a uniform string moves through its whole C-V
       curve in about two codes, so adjacent centres lie 60 to 95 MHz apart.
     - high
     - Each resonator node carries five sub-banks whose sources and drains sit
       on string nodes 7, 10, 13, 16 and 19 of 48, so the summed curve spans
       several hundred millivolts and the largest in-band step is 18 to 21 MHz.
     - tune.coverage_mhz, tune.step_mhz
   * - R2
     - The coupling of a capacitive centre stub was taken as x/(2+x) instead of
       2x/(1+2x), so the resonator was three times overcoupled.
     - high
     - The stub is a 1.04 nH coil to a 16 pF bypass, and k is the inductance
       ratio L_c/(L_arm + L_c) with 10 nH arms.
     - tune.bw_pct, tune.rej_low_db, tune.rej_high_db
   * - R3
     - A cross-coupling capacitor beside a capacitive stub only lifts both skirts.
     - high
     - With the inductive stub, a 114 fF cross-coupling cmim from res_in to
       rf_out places the zero pair. It is larger than the planned 20 to 60 fF,
       which gave less rejection with these arms.
     - tune.rej_high_db, tune.rej_low_db
   * - R4
     - The tune-net time constant left out the stub bypass and the string's
       Thevenin resistance, so vtune took most of the wake budget.
     - medium
     - Every capacitor on the tune net and the string's Thevenin resistance are
       budgeted together, and the tree devices were widened. vtune reaches 63%
       in 32 to 59 ns.
     - wake.settle_ns
   * - R5
     - Clocked flip-flops held in reset draw 3 uA at ff_hot, most of the
       power-down budget.
     - high
     - The clock is gated by en at the sequencer's input, ahead of every
       flip-flop.
     - powerdown.idd_ua
   * - R6
     - Power-up with en already high skipped the clear and the pre-charge, so
       ready could rise before the gain had settled.
     - medium
     - The sequencer is cleared while en and bias_ok are not both high, bias_ok
       follows the reference current, and pre-charge keys on the internal enable.
     - wake_ramp.ready_margin_ns
   * - R7
     - A dead reference counts as settled at once, and a dead amplifier is
       unconditionally stable.
     - medium
     - startup prints settle_ns only with the final current within 30% of its
       design value, from a forced zero state and a slow supply ramp; stability
       prints mu_min only with the drain current within 30% of 3.75 mA and S21
       above 0 dB.
     - startup.settle_ns, stability.mu_min, fault bias_startup
   * - R8
     - The locked corners paired cmim with the MOS oxide so that they partly
       cancelled, and S11 reached -6.4 dB at the band edge.
     - medium
     - The slow corners take cap bcs and the fast corner cap wcs, and the extra
       gate-source cmim is 51 fF, 16% of the input capacitance.
     - tune.s11_db at every corner
   * - R9
     - External Q through a plain series cmim moves with frequency and with the
       cmim corner.
     - medium
     - Not fixed as planned. A tap with a shunt leg made the balance of loss,
       bandwidth and rejection worse in a nodal model, so the ports couple
       through series taps of 211 fF, sized with the cross-coupling capacitor
       so that the 3 dB bandwidth stays within 11% at every corner.
     - tune.gain_db, tune.rej_low_db

2. Findings of the second review
--------------------------------

A second reading of the plan and the specification gave three more cases, none
of them simulated when found. The table gives the answer that the circuits and
benches as built give to each. The startup bench's 20 us supply ramp confirmed
S2, with bias_ok pulsing high near 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - S1
     - The wake bench took final gain from the end of its own short run, so a
       gate bias creeping over several microseconds would pass.
     - medium
     - The final gain is the AC gain at 2.40 GHz at the same code, corner and
       loads, and settling is judged against that level.
     - wake.settle_ns
   * - S2
     - With en tied high and a supply ramp of a millisecond, bias_ok and ready
       rise while vdd is still far below its range.
     - medium
     - en must stay low until vdd is within 1.08 to 1.32 V, unless the supply
       rises in 100 ns or less, as the port table states. The wake_ramp
       bench keeps checking that the clear and the pre-charge work on a fast
       power-up.
     - wake_ramp.ready_margin_ns
   * - S3
     - Ready moves by one clock period with the phase of en against clk, and the
       ready budget left out the bias_ok delay.
     - medium
     - The count is set from the earliest and latest bias_ok delay. The wake
       bench reports ready_ns for the latest phase and ready_margin_ns for the
       earliest, both derived from the simulated release time.
     - wake.ready_ns, wake.ready_margin_ns

3. Findings on the first-cut circuit
------------------------------------

A reading of the first-cut circuit and its sign-off run, before any cell was
drawn, gave five more cases. C1 was the one that the first extraction would
break. The table gives the fix as built and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - C1
     - At ff_hot the highest code centred at 2.494 GHz, so the 2.50 GHz channel
       was covered only through the coverage tolerance, and every 10 fF of
       extracted node capacitance moves the span down by 20 to 33 MHz. The
       first extraction took the top code at ff_hot to 2.464 GHz.
     - high
     - MOSCAP width 56.5 um a node (was 52 um), code 0 one string unit lower,
       and the node cmim re-centred on the extracted cores at 28 fF (was 54 fF).
     - tune.span_low_ghz and tune.span_high_ghz at every corner, crossing and
       sample, README section 2
   * - C2
     - With bias_ref the LNA drew 2.86 mA at ss_cold and 4.84 mA at ff_hot, at
       the edge of the 30% gate under which stability prints mu.
     - medium
     - The replica has a cascode of its own and both cascode gates sit on
       ibias, so the replica's drain follows M1's. With the drawn core the
       current holds at 3.29 to 4.38 mA over the corners and crossings, and at
       3.56 to 3.98 mA over 8 mismatch samples at tt.
     - stability.id_ma at every corner and crossing
   * - C3
     - The wake bench ran its two transients in series, 25 CPU minutes a
       corner, and extraction adds a device for every drawn finger.
     - medium
     - The en-edge case (bench wake, the locked rows) and the supply-ramp case
       (bench wake_ramp, rows of the project's own with the same limits) run
       side by side. The port table allows en tied to the supply only for a
       supply ramp of 100 ns or less, the case simulated.
     - wake and wake_ramp CPU times, README section 7
   * - C4
     - The quasi-static MOSCAP model leaves out the channel resistance, so the
       loss is optimistic.
     - medium
     - The kit's rfmode=1 on the MOSCAPs bounds it. On the schematic, where
       one 40 ohm gate resistance serves five fingers, the upper rejection fell
       to 8.27 dB at ss_hot. On the extracted core, where each finger has its
       own, every tune row holds at every corner (upper rejection 10.82 dB and
       gain 3.78 dB at ss_hot, coverage 14.04 MHz at ss_cold).
     - make rfmode, design note 2.8
   * - C5
     - The macro benches were never run at the crossings.
     - medium
     - tune, stability, startup, powerdown and the en-edge wake case were run
       with the cores extracted at five crossings. The first run missed
       bias_startup at ss, -20 C, 1.08 V with fast resistors and slow
       capacitors (989 ns), because bias_ref's output mirror went into triode
       under the LNA's replica. The mirror was widened and the level shift cut
       to 1.8 kohm (281 ns), and that crossing became a corner of the sign-off.
     - make crossings, design notes section 5
