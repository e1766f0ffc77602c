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
     - At first en had to stay low until vdd was in range unless the supply
       rose in 100 ns or less. The supply detector of D2 now holds bias_ok
       low below 0.9 V, so en may be tied to vdd on any ramp. The wake_ramp
       bench keeps checking that the clear and the pre-charge work on a fast
       power-up.
     - wake_ramp.ready_margin_ns, supply.ramp_1ms_v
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
     - the tune rows in the RF mode since D1, design note 2.8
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

4. Findings on the built macro
------------------------------

A reading of the built macro (cells, layout scripts, benches, model, faults
and documents) after every locked row was met on the extracted cores gave
five cases, and an independent run of the start-up deck gave a sixth. The
table gives the fix as built and the run that covers it. The sign-off run
named here is the run of README section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - D1
     - The tune rows ran the kit's quasi-static MOS mode, in which a MOSCAP
       finger has a Q of 400 to 1,100 at 2.43 GHz, against 17 to 77 in the
       RF mode. With the RF mode the upper rejection was 10.82 dB at ss_hot
       and the coverage 14.04 MHz.
     - high
     - The tune bench and the model's block runs set rfmode=1 on every finger
       of the extracted resonator_core. The fingers are 0.25 um long (Q of 38
       against 17 at the steepest point at tt), 90.6 um a node with the outer
       sub-banks the largest, the levels five string units apart, the node
       cmim 6 fF and the cross-coupling 108 fF.
     - tune rows at every corner and sample in the sign-off run, make
       crossings, design note 2.9
   * - D2
     - The supply sense passed whenever the reference current was low, so on
       a 20 us ramp with en tied high bias_ok pulsed high near 0.57 to 0.71 V.
     - high
     - A supply detector with a bias of its own, tripping at a weak-inversion
       gate voltage plus a PTAT drop, holds bias_ok low to 0.91 V or more at
       every corner. Its trip point reaches 1.07 V at ss, 85 C with fast
       resistors (design note 3.11).
     - supply.ramp_20us_v, supply.ramp_1ms_v, supply.dip_v at every corner
   * - D3
     - The LNA's source and drain bands were 0.8 um Metal3, 5.5 mA/um at
       4.38 mA against 2 mA/um, the source left on one Via3 cut, and 33 to
       67 ohm of wiring in the gate and source paths was in no figure.
     - high
     - Metal3 to Metal5 with TopMetal1 straps and via fields, two cuts a level
       on every finger column, a six-cut gate feed. The table of every strap
       is design note 1.11, the estimate of 6 to 10 ohm left in the gate path
       and its 0.3 to 0.5 dB on the noise figure note 1.13, the pre-charge
       switch note 1.14, the dummy fingers note 1.15 and the floating net
       beside res_in note 6.8.
     - signoff/lna_core.toml (DRC, LVS, S21 row), stability.mu_min
   * - D4
     - The model was compared with the transistors at three codes, while its
       coverage figure and the DAC fault rest on all 32.
     - medium
     - The model bench runs the front end at every code and prints the
       largest centre error over the codes whose transistor centres lie from
       2.33 to 2.53 GHz.
     - model.centre_error_mhz (row model_centre_error, at most 5 MHz)
   * - D5
     - Ten wake runs of 1,180 to 1,410 CPU s set CI at 53 to 58 minutes.
     - medium
     - The wake, iip3, startup and powerdown benches run the drawn cores'
       parallel fingers as one device each, and the code sweeps start their
       operating points from .nodeset cards (design notes 4.4 to 4.6). A wake
       case still takes more than its 600 CPU s (design note 4.5).
     - wake.cpu_s, README section 7
   * - D6
     - The start-up deck gave 492 ns after the supply ramp at ss, 85 C,
       1.08 V with fast resistors, a combination that no corner or crossing
       held.
     - high
     - The vgp devices are 1 um long on a gated rail of their own, and the
       output ratio is 9.4. ``make sweep`` runs startup, powerdown and
       stability at all 80 combinations of process, supply, temperature and
       passives, and tune at the 32 that push the span's ends.
     - make sweep, doc/records/sweep.csv, design note 5.1

5. Findings on the supply detector and the records
--------------------------------------------------

A review of the built macro with mismatch samples at the slow and fast hot
corners, corner combinations outside the sign-off and independent runs of
the tune and wake figures gave three cases. The table gives the fix as
built and the run that covers it. The sign-off run named here is the run of
README section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - S1
     - With 16 mismatch samples at ss_hot, bias_ok never rose at 2 of them
       once the supply had reached 1.08 V, so ready would never rise. At ss,
       85 C with fast resistors 5 of 16 never tripped, and at ff_hot 4 of 16
       gave a dip figure under 0.9 V. The trip point followed the NMOS
       threshold.
     - high
     - A detector that compares two taps of a pnpMPA network against the
       supply, flat in temperature and below the bandgap voltage, with a
       64 um2 comparator pair (design note 3.17). Rows hold the rising trip
       at 1.00 V or less and the hysteresis at 15 mV or more at every
       corner, and the rising trip and the dip with 8 samples at ss_hot and
       ff_hot. The trip with pnpMPA's saturation current scaled by 0.5 and
       2 is design note 3.18, and the static hysteresis, 12.4 mV at ss_hot,
       is open in design note 3.19. The count after the release went from
       27 to 24 periods (design note 3.20). A planted fault ties the body of
       the detector's ground leg to vss.
     - supply rows at every corner and sample in the sign-off run, make
       sweep (doc/records/sweep.csv), make hbt, fault supply_ground_leg
   * - S2
     - The README and the datasheet were written from the run of an earlier
       commit whose main configuration ended in SIGNOFF FAIL.
     - medium
     - Every figure of the README and the datasheet is written from the
       sign-off run of README section 2, which ended in SIGNOFF PASS on every
       configuration.
     - README section 2, datasheet sections 5, 6 and 8
   * - S3
     - At ff_hot the tone gain sat 1.4 dB under its final value until the
       pre-charge pulse ended, so the settling time there was the pulse's
       length.
     - low
     - The pre-charge level was right. The switch's on-resistance loaded the
       gate at RF, and the switch is now 0.5 um wide (design note 1.16).
     - wake.settle_ns at every corner in the sign-off run, lna_ac bench
       (s21_pchg_2430_db)

6. Findings on the second-band plan
-----------------------------------

A review of the plan for the telemetry band, before any design, gave five
cases. The table gives the fix as built and the run that covers it. The
sign-off run named here is the run of README section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - The 2.4 GHz resonator's stub coil and bypass series-resonate at
       1.24 GHz, so the stub would stop coupling at 1.41 GHz.
     - high
     - A resonator of its own for the telemetry band, whose 8 pF stub
       bypass resonates with its 3.6 nH stub coil at 0.94 GHz (design notes
       9.1 to 9.3).
     - telemetry rows at every corner in the sign-off run
   * - L2
     - Switched capacitance on the 2.4 GHz resonator's nodes would cost the
       top codes.
     - high
     - The bank is two resonators selected by 120 um series switches at the
       50 ohm interfaces, with shunt switches on the idle one (design note
       9.5). The 2.4 GHz span's top stays above 2.55 GHz at every corner.
     - locked tune rows and spans in the sign-off run, model_centre_error
       (design note 9.7)
   * - L3
     - The LNA was left tuned to 2.4 GHz, about 13 dB short in the
       telemetry band.
     - high
     - lna_band switches 0.80 pF into the gate loop, 0.72 pF onto the drain
       tank and 0.65 pF beside the output match, with the coils re-centred
       for the off capacitance (design note 9.5). New coils with a Q of 15
       at 1.41 GHz serve the telemetry resonator only.
     - lna_gain (lna_core configuration, held on lna_band's schematic),
       telemetry and locked rows in the sign-off run
   * - L4
     - Ready stays high through a band change.
     - medium
     - band passes two flip-flops that the clear leaves alone, ready is
       gated by the pin's equality with the second stage, and the count
       restarts on a change (design notes 9.9 and 9.10).
     - logic bench and reset test, flow rows, band_change bench (design
       note 9.12), wake_telemetry at ss_cold
   * - L5
     - The added benches would take CI to about 75 minutes.
     - medium
     - The RF mode only in AC and noise runs, the telemetry wake at ss_cold
       alone, the wake transient keeping only the vectors it writes, and
       one plot at a time in the code sweeps (design note 9.8). The CI run
       took 18 minutes and 113 CPU minutes.
     - README section 7
