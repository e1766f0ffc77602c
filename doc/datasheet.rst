.. ----------------------------------------------------------------------------
.. datasheet.rst   Datasheet of the epione-select preselector macro
.. ----------------------------------------------------------------------------

epione-select: tunable 2.4 GHz receive preselector
==================================================

1. Description
--------------

epione-select is a hard macro on IHP SG13G2 for the receive path of a
wearable patient-monitor radio. A cascode LNA with inductive degeneration
amplifies the antenna signal, and a MOSCAP-loaded T-shaped dual-mode
resonator selects one channel of the 2.36 to 2.50 GHz medical body-area and
ISM bands. The two modes of the resonator form a two-pole passband of about
8 to 11% fractional bandwidth, and a cross-coupling capacitor from the resonator
input to the output places a pair of transmission zeros beside it. A 5-bit
word tunes the resonator through an rppd string DAC, whose taps also set the
staggered levels of the MOSCAP sub-banks. A beta-multiplier reference biases
the LNA and pre-charges its gate at wake-up, and a synchronous sequencer
raises ``ready`` once the gain has settled.

The ``band`` pin selects a second resonator for the wireless medical
telemetry blocks at 1.395 to 1.400 and 1.427 to 1.432 GHz, through series
switches at the 50 ohm interfaces, and retunes the LNA with switched
capacitors. This datasheet characterises the 2.4 GHz band, with ``band``
low. The telemetry band's rows and figures are in the README's results.

The macro runs from 1.08 to 1.32 V and from -20 to 85 C, draws about 5 mW
when enabled and under 3.7 uA in power-down, and wakes to within 1 dB of its
final gain in under 400 ns. A supply detector holds ``ready`` low until the
supply passes about 0.97 V, so en may be tied to vdd. Every MOS device is
sg13_lv, every capacitor cap_cmim, every resistor rppd and every bipolar
device pnpMPA. The coils are lumped models with a Q of 15
and lie outside the drawn cells.

2. Block diagram
----------------

The signal path and the control blocks are shown below.

::

                +---------+   lna_out   +----------------+
     rf_in o----|   lna   |------------>|   resonator    |----o rf_out
                +---------+             +----------------+
                   ^  ^                     ^ vtune  ^ vlev1..5
             ibias |  | pchg            +----+--------+--+
                +--+--+----+            |    tune_dac    |<---- tune4..tune0
     en o-------| bias_ref |            +----------------+
                +----+-----+                    ^ en
                     | bias_ok
                +----v-----------+
     clk o----->| wake_sequencer |----o ready
                +----------------+

The blocks are listed in the table below. The LNA core and the resonator core
are drawn, and every figure of section 5 that comes from transistors uses
their extracted netlists.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Main values
   * - lna
     - Single-stage cascode LNA with L-match input and output
     - 3.75 mA design current, M1 262.5 um, Lg 9.5 nH, Ls 0.96 nH, Ld 6.4 nH, output coil 9.3 nH
   * - resonator
     - T-shaped dual-mode resonator with MOSCAP sub-banks
     - Arms 2 x 10 nH, stub 1.04 nH, five sub-banks of 0.25 um fingers, 90.6 um a node, taps 211 fF, cross-coupling 108 fF
   * - tune_dac
     - 48-unit rppd string with a 32-tap switch tree
     - 4.0 kohm, code 0 on unit 12, code k on unit 13 + k, levels on units 3, 8, 13, 18 and 23
   * - bias_ref
     - Cascoded beta multiplier with start-up, pre-charge, bias_ok and a supply detector
     - 330 ns pre-charge pulse, bias_ok above half the reference current and above a supply of about 0.97 V
   * - wake_sequencer
     - Clock gate, band synchroniser, asynchronous clear, two-stage release, period counter
     - 24 counted periods of the 32 MHz clock

3. Ports
--------

The top cell ``preselector`` has the ports below, in this order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - in
     - 50 ohm antenna port, AC-coupled inside
   * - rf_out
     - out
     - 50 ohm port into the mixer, AC-coupled inside
   * - tune4 .. tune0
     - in
     - Tuning word at CMOS levels, tune4 the MSB. Code 0 tunes highest
   * - band
     - in
     - Band select at CMOS level. Low selects 2.36 to 2.50 GHz, high the
       telemetry blocks at 1.395 to 1.400 and 1.427 to 1.432 GHz. A change
       drops ready at once and restarts its count. Every level must last at
       least 2 ns
   * - en
     - in
     - Enable, active high. Low is power-down and clears the sequencer. May
       be tied to vdd on any supply ramp
   * - clk
     - in
     - 32 MHz clock, may run during power-down
   * - ready
     - out
     - High once the gain is within 1 dB of final. Falls with en
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - Substrate and signal ground

4. Operating conditions
-----------------------

The macro is specified and simulated over the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 32
     -
     - MHz
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - Supply at which bias_ok rises, en tied to vdd
     - 0.90
     - 0.97
     - 1.00
     - V
   * - Lowest supply with bias_ok high through a 5 us dip to 0.7 V
     - 0.90
     - 0.92
     -
     - V

en may be tied to vdd on any supply ramp. A supply detector in bias_ref
holds bias_ok low until the supply passes about 0.97 V and drops it when the
supply dips below about 0.95 V, so the sequencer cannot count before the
supply is up. Its trip is a comparison of pnpMPA emitter voltages with the
supply, flat in temperature. The supply bench holds the rising trip from
0.90 to 1.00 V on ramps of 20 us and 1 ms, the lowest supply with bias_ok
high through a 5 us dip to 0.7 V at 0.90 V or more, and the difference of
the two at 15 mV or more, at every corner and with 8 mismatch samples at
ss_hot and ff_hot, and the wake_ramp rows hold the wake-up limits from a
100 ns ramp. At the detector's threshold the macro already works. The tune
bench at tt gave a net gain of 4.46 dB at 0.926 V against 4.76 dB at
1.08 V, and at ss_hot 3.53 dB at 1.039 V against 3.65 dB at 1.08 V (worst of
the three tuned codes, cores extracted, RF mode, runs of commit 1e0cdb4,
with the earlier detector and the same LNA and resonator).

The sign-off runs every row at the five corners below. ss_cold_fastpass is a
crossing kept as a corner because it once failed the start-up row.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - rppd
     - cap_cmim
   * - tt
     - typical
     - 1.20
     - 27
     - typical
     - typical
   * - ss_cold
     - slow
     - 1.08
     - -20
     - high
     - low
   * - ss_hot
     - slow
     - 1.08
     - 85
     - high
     - low
   * - ff_hot
     - fast
     - 1.32
     - 85
     - low
     - high
   * - ss_cold_fastpass
     - slow
     - 1.08
     - -20
     - low
     - high

5. Electrical characteristics
-----------------------------

The table below gives every row of the specification, followed by the
project's own rows for the supply-ramp case, the supply detector and the
model at every code. Typical is the figure at tt.
Worst is the worst figure over the five corners, or over 8 fixed-seed
mismatch samples at tt for the mismatch rows (at ss_hot and ff_hot for the
supply rows), and the corner is where it occurs. A row with two bounds
gives the figure nearer to either. The last column names the source of each
figure, as defined in the table below.

.. list-table::
   :header-rows: 1

   * - Source
     - Simulation
   * - extracted cores, schematic band cells
     - ngspice with lna_core and resonator_core from the netlists that
       signoff extracts from their layouts, and bias_ref, tune_dac, the
       sequencer's kit cells and the telemetry band's cells (lna_band,
       band_switch and resonator_low_core, with estimated wire loads) from
       their SPICE netlists, with ``band`` low
   * - model
     - The Verilog-A model of section 8, fitted at that corner
   * - RTL in Icarus
     - The sequencer's testbench and reset test
   * - routed sequencer
     - The sequencer through the kit's stock OpenROAD flow, timed at the slow
       and fast Liberty corners with a 5% derate

tools/results_table.py wrote the tables of this section and of sections 6
and 8 from the sign-off run of commit 1740bb1 made by ``.ci/run`` in a fresh
clone. The IIP3 and stretch gain rows gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Corner
     - From
   * - coverage
     - <= 15 MHz
     - 8.313
     - 10.162
     - ss_cold
     - extracted cores, schematic band cells
   * - net_gain
     - >= -3 dB
     - 4.896
     - 3.761
     - ss_hot
     - extracted cores, schematic band cells
   * - rejection_low
     - >= 10 dB
     - 16.111
     - 14.841
     - ss_cold_fastpass
     - extracted cores, schematic band cells
   * - rejection_high
     - >= 10 dB
     - 13.66
     - 11.897
     - ss_cold_fastpass
     - extracted cores, schematic band cells
   * - noise_figure
     - <= 7 dB
     - 2.256
     - 2.815
     - ss_hot
     - extracted cores, schematic band cells
   * - input_match
     - <= -7 dB
     - -14.582
     - -14.276
     - ff_hot
     - extracted cores, schematic band cells
   * - wake_time
     - <= 1000 ns
     - 180.17
     - 383.68
     - ss_cold
     - extracted cores, schematic band cells
   * - ready_time
     - <= 1200 ns
     - 941.21
     - 999.68
     - ss_cold
     - extracted cores, schematic band cells
   * - ready_order
     - >= 0 ns
     - 729.79
     - 584.75
     - ss_cold
     - extracted cores, schematic band cells
   * - active_power
     - <= 10 mW
     - 4.8903
     - 4.8903
     - tt
     - extracted cores, schematic band cells
   * - powerdown_current
     - <= 5 uA
     - 0.872056
     - 3.60026
     - ff_hot
     - extracted cores, schematic band cells
   * - function_typical
     - >= -3 dB
     - 5.577
     - 5.577
     - tt
     - extracted cores, schematic band cells
   * - function
     - >= -3 dB
     - 5.577
     - 4.657
     - ss_hot
     - extracted cores, schematic band cells
   * - lna_stability
     - >= 1
     - 1.1263
     - 1.1107
     - ss_cold
     - extracted cores, schematic band cells
   * - bias_startup
     - <= 400 ns
     - 106.61
     - 184.521
     - ss_cold
     - extracted cores, schematic band cells
   * - coverage_mismatch
     - <= 15 MHz
     - 8.313
     - 8.461
     - tt sample 1
     - extracted cores, schematic band cells
   * - net_gain_mismatch
     - >= -3 dB
     - 4.896
     - 4.581
     - tt sample 6
     - extracted cores, schematic band cells
   * - rejection_low_mismatch
     - >= 10 dB
     - 16.111
     - 16.044
     - tt sample 5
     - extracted cores, schematic band cells
   * - rejection_high_mismatch
     - >= 10 dB
     - 13.66
     - 13.603
     - tt sample 5
     - extracted cores, schematic band cells
   * - bias_startup_mismatch
     - <= 400 ns
     - 106.61
     - 117.201
     - tt sample 5
     - extracted cores, schematic band cells
   * - model_agreement
     - <= 1 %
     - 0.1891
     - 0.1891
     - tt
     - model
   * - model_coverage
     - <= 15 MHz
     - 8.13
     - 10.004
     - ss_cold
     - model
   * - logic_bench
     - <= 0
     - 0
     - 0
     - tt
     - RTL in Icarus
   * - logic_reset
     - <= 0
     - 0
     - 0
     - tt
     - RTL in Icarus
   * - logic_setup_slack
     - >= 0 ns
     - 2.0113
     - 2.0113
     - tt
     - routed sequencer
   * - logic_hold_slack
     - >= 0 ns
     - 0.1207
     - 0.1207
     - tt
     - routed sequencer
   * - logic_route
     - <= 0
     - 0
     - 0
     - tt
     - routed sequencer
   * - iip3 (stretch)
     - >= -10 dBm
     - -5.292
     - -5.292
     - tt
     - extracted cores, schematic band cells
   * - net_gain_stretch (stretch)
     - >= 3 dB
     - 4.896
     - 4.896
     - tt
     - extracted cores, schematic band cells
   * - wake_time_ramp
     - <= 1000 ns
     - 159.43
     - 380.49
     - ss_cold
     - extracted cores, schematic band cells
   * - ready_time_ramp
     - <= 1200 ns
     - 909.83
     - 1034.57
     - ss_cold
     - extracted cores, schematic band cells
   * - ready_order_ramp
     - >= 0 ns
     - 719.14
     - 615.99
     - ss_cold_fastpass
     - extracted cores, schematic band cells
   * - function_ramp
     - >= -3 dB
     - 5.577
     - 4.658
     - ss_hot
     - extracted cores, schematic band cells
   * - model_centre_error
     - <= 5 MHz
     - 4.488
     - 4.726
     - ss_cold
     - model
   * - bias_ok_ramp
     - >= 0.9 V
     - 0.969894
     - 0.969894
     - tt
     - extracted cores, schematic band cells
   * - bias_ok_slow_ramp
     - >= 0.9 V
     - 0.962438
     - 0.962438
     - tt
     - extracted cores, schematic band cells
   * - bias_ok_dip
     - >= 0.9 V
     - 0.916187
     - 0.916187
     - tt
     - extracted cores, schematic band cells
   * - bias_ok_ramp_trip
     - <= 1 V
     - 0.969894
     - 0.979481
     - ff_hot
     - extracted cores, schematic band cells
   * - bias_ok_slow_ramp_trip
     - <= 1 V
     - 0.962438
     - 0.970714
     - ff_hot
     - extracted cores, schematic band cells
   * - bias_ok_hysteresis
     - >= 15 mV
     - 53.7068
     - 46.0242
     - ss_cold_fastpass
     - extracted cores, schematic band cells
   * - bias_ok_ramp_mismatch
     - 0.9 to 1 V
     - 0.969894
     - 0.98613
     - ff_hot sample 3
     - extracted cores, schematic band cells
   * - bias_ok_slow_ramp_mismatch
     - 0.9 to 1 V
     - 0.962438
     - 0.977089
     - ff_hot sample 3
     - extracted cores, schematic band cells
   * - bias_ok_dip_mismatch
     - >= 0.9 V
     - 0.916187
     - 0.909068
     - ss_hot sample 8
     - extracted cores, schematic band cells

6. Wake-up timing
-----------------

With the supply in range, a rising en starts the bias reference, the DAC
string and a 330 ns pre-charge of the LNA gate. bias_ok rises once the
reference current passes half its value and the supply detector reads the
supply as good, which it does 53 to 105 ns after en, ahead of the current. The sequencer's clear is released
when en and bias_ok are both high, the release passes two flip-flops, and
ready rises after 24 further periods of the 32 MHz clock. A falling en clears
the sequencer at once, so ready falls and the next en edge restarts the
count. The clock is gated by en ahead of every flip-flop, so nothing toggles
in power-down. ``band`` passes two flip-flops that the clear leaves alone,
and ready is gated by the equality of the pin and its second stage, so a
band change drops ready at once, holds the clear until the second stage
agrees, and restarts the count. In the band_change bench at tt (commit
9a9e207, outside CI), ready fell 1.1 ns after the band edge and rose again
897.9 ns after it, and the output lay within 1 dB of the new band's gain
5.2 ns after it. A wake with ``band`` high keeps the ready time of the
table below (999.7 ns at ss_cold, wake_telemetry bench).

The times of both wake cases at each corner are listed below, from the
same sign-off run, with the cores extracted. Times count from the en edge,
or from the supply reaching 90% in the supply-ramp case. The code is the one
nearest 2.40 GHz. Settled is the last time that the output envelope lies
more than 1 dB from the AC gain of that code. Ready is the latest ready time
over the phase of the release against the clock, and the margin is the
earliest ready time less the settled time.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Code
     - bias_ok (ns)
     - Settled (ns)
     - Ready (ns)
     - Margin (ns)
   * - en edge
     - tt
     - 18
     - 96.199
     - 180.171
     - 941.209
     - 729.788
   * - en edge
     - ss_cold
     - 29
     - 154.672
     - 383.679
     - 999.681
     - 584.752
   * - en edge
     - ss_hot
     - 27
     - 124.667
     - 286.427
     - 969.677
     - 652.000
   * - en edge
     - ff_hot
     - 8
     - 71.647
     - 91.335
     - 916.659
     - 794.074
   * - en edge
     - ss_cold_fastpass
     - 19
     - 138.391
     - 361.995
     - 983.404
     - 590.159
   * - supply ramp
     - tt
     - 18
     - 64.816
     - 159.432
     - 909.826
     - 719.144
   * - supply ramp
     - ss_cold
     - 29
     - 189.559
     - 380.491
     - 1034.568
     - 622.827
   * - supply ramp
     - ss_hot
     - 27
     - 92.118
     - 272.288
     - 937.127
     - 633.589
   * - supply ramp
     - ff_hot
     - 8
     - 31.706
     - 63.846
     - 876.717
     - 781.621
   * - supply ramp
     - ss_cold_fastpass
     - 19
     - 162.780
     - 360.556
     - 1007.793
     - 615.987

.. figure:: wake.png
   :width: 640

   Gain envelope of a 2.40 GHz, -40 dBm tone from the en edge with bias_ok
   and ready, at tt (code 18) and at ss_cold (code 29), the slowest corner.
   The dotted lines are the AC gain of the same code, and the settling and
   ready limits are marked.

7. Tuning
---------

The centre of a code is the midpoint of the two -3 dB edges of S21 around
its peak, and the gain is S21 at that centre. Code 0 tunes highest. Over the
32 codes the centre moves by 391 to 491 MHz at the five corners, in steps of
at most 20.3 MHz between centres inside the band, so some code lies within
10.2 MHz of every channel at every corner and sample. Every figure of this
section comes from the tune bench with the MOSCAP fingers of both resonator
cores in the kit's RF mode and ``band`` low. At the five crossings of
``make crossings`` on the same cells, some code lies within 9.5 MHz of every
channel (design notes, section 5). The sweep of every corner combination
(design note 5.1) was last run before the telemetry band was added. The plots of this
datasheet were drawn by tools/plot_datasheet.py (``make plots``) from the
sign-off run of section 5, with the cores extracted.

.. figure:: tuning.png
   :width: 640

   Centre frequency of every code at the five corners, with the cores
   extracted. The band from 2.36 to 2.50 GHz is shaded.

.. figure:: passbands.png
   :width: 640

   S21 of the macro at tt at the codes nearest 2.36, 2.43 and 2.50 GHz.

.. figure:: match_noise.png
   :width: 640

   S11 and noise figure across the band at the same three codes at tt.

The calibration record gives the code whose model centre lies nearest each
5 MHz channel from 2.36 to 2.50 GHz, at every corner and at -20, 27 and
85 C. It was not rerun for the present resonator, DAC levels and RF-mode
fit, so it describes the macro of commit c3cb573 and is kept as the record of
that run until ``make records`` is run again. ``make records`` (tools/records.py) wrote it, with the passband, gain
and rejection of every code at each of those corners and temperatures, to
doc/records/calibration.csv and doc/records/passbands.csv from the model run
of commit c3cb573, and the run's log and failures (none) to
doc/records/records.log. The model was fitted to the block runs of each
corner at each temperature. ss_cold and ss_hot differ only in temperature,
so their columns agree. The worst centre error of the model at its three
checked codes over these 15 runs was 0.23% (about 5.6 MHz), under a third
of the largest step between codes in the band.

========  ====  ====  ====  =======  =======  =======  ======  ======  ======  ======  ======  ======  ================  ================  ================
Channel   tt    tt    tt    ss_cold  ss_cold  ss_cold  ss_hot  ss_hot  ss_hot  ff_hot  ff_hot  ff_hot  ss_cold_fastpass  ss_cold_fastpass  ss_cold_fastpass
(GHz)     -20   27    85    -20      27       85       -20     27      85      -20     27      85      -20               27                85
========  ====  ====  ====  =======  =======  =======  ======  ======  ======  ======  ======  ======  ================  ================  ================
2.360     19    18    17    28       28       28       28      28      28      12      11      10      20                19                18
2.365     19    18    17    27       27       27       27      27      27      12      11      10      20                19                18
2.370     18    18    17    27       27       26       27      27      26      11      11      10      20                19                17
2.375     18    18    16    27       26       26       27      26      26      11      10      9       19                18                17
2.380     18    17    16    26       26       25       26      26      25      11      10      9       19                18                17
2.385     18    17    16    26       26       25       26      26      25      11      10      9       19                18                16
2.390     17    17    16    26       25       24       26      25      24      10      10      8       18                17                16
2.395     17    16    15    26       25       24       26      25      24      10      9       8       18                17                16
2.400     17    16    15    25       25       24       25      25      24      10      9       8       18                17                15
2.405     17    16    15    25       24       23       25      24      23      10      9       8       18                17                15
2.410     16    16    15    25       24       23       25      24      23      9       9       7       17                16                15
2.415     16    15    14    24       24       23       24      24      23      9       8       7       17                16                15
2.420     16    15    14    24       23       22       24      23      22      9       8       7       17                16                14
2.425     16    15    14    24       23       22       24      23      22      9       8       7       17                16                14
2.430     15    15    13    24       23       22       24      23      22      8       8       6       16                15                14
2.435     15    14    13    23       23       22       23      23      22      8       7       6       16                15                13
2.440     15    14    13    23       22       21       23      22      21      8       7       6       16                15                13
2.445     15    14    13    23       22       21       23      22      21      8       7       6       15                14                13
2.450     15    14    12    23       22       21       23      22      21      7       7       5       15                14                12
2.455     14    13    12    22       22       20       22      22      20      7       6       5       15                14                12
2.460     14    13    12    22       21       20       22      21      20      7       6       5       15                14                12
2.465     14    13    12    22       21       20       22      21      20      7       6       4       14                13                11
2.470     14    13    11    22       21       20       22      21      20      7       6       4       14                13                11
2.475     13    12    11    21       21       19       21      21      19      6       5       4       14                13                11
2.480     13    12    11    21       20       19       21      20      19      6       5       4       14                12                10
2.485     13    12    11    21       20       19       21      20      19      6       5       3       13                12                10
2.490     13    12    10    21       20       19       21      20      19      5       4       3       13                12                10
2.495     12    12    10    21       20       18       21      20      18      5       4       3       13                11                9
2.500     12    11    10    20       19       18       20      19      18      5       4       2       12                11                9
========  ====  ====  ====  =======  =======  =======  ======  ======  ======  ======  ======  ======  ================  ================  ================

8. Behavioural model
--------------------

model/preselector.va is a small-signal model of the whole macro for
OpenVAF, with the ports rf_in, rf_out and vss and the tuning code as an
instance parameter. It is built from the circuit's own parts:

- The DAC string gives vtune as the string top voltage times n/48, with n
  equal to 12 at code 0 and to 13 plus the code above it. The five levels sit
  on units 3, 8, 13, 18 and 23, and each level net is fed through the
  string's Thevenin resistance and bypassed by its cmim.
- Each MOSCAP sub-bank has a channel capacitance from the resonator node to
  its level of C = Cov + Cox s / (1 + s) + k Vslope s, with
  s = ln(1 + exp((vtune - Vlevel - Vth) / Vslope)). The incline k carries the
  rise that the RF mode shows in strong inversion as the channel resistance
  falls. The share of the oxide capacitance that the channel does not
  screen, Cox / (1 + s), goes to ground scaled by a depletion ratio of each
  sub-bank's own. node_a and node_b share the five laws.
- Each resonator node has a fixed capacitance and a conductance
  proportional to its summed channel capacitance, which carries the MOSCAP
  and tap loss.
- The arms and the stub are inductors in series with their coil
  resistance. The taps, the cross-coupling capacitor, the port capacitances,
  the input bleed and the stub bypass complete the resonator.
- The band switches, with `band` low, are each a series resistance between
  two shunt admittances, and the idle telemetry-band resonator's load is
  added to each level net's capacitance.
- The LNA input is a series R, L and C with a shunt capacitance at rf_in. A
  transconductance acts on the voltage of the input capacitor through a
  first-order delay and drives the drawn drain network (drain coil, shunt
  rppd, output match cmim and output coil) with a fitted drain capacitance
  and conductance. Its noise is one voltage source in series with rf_in.

The model has no reverse path through the LNA and no large-signal or
time-domain behaviour, so it serves the tuning and passband records but not
linearity or wake-up.

The model bench fits every parameter at each corner from block runs of that
corner alone, with the cores extracted: the DAC's operating point at every
code, the admittance of the extracted resonator core at 2.43 GHz, with every
MOSCAP finger in the kit's RF mode and
node_a and node_b biased at every code's vtune, the coil model at each
inductance, the band switches' admittance and the idle telemetry-band
resonator's admittance on each level net at 2.43 GHz, the LNA's
S-parameters and input noise from 1.8 to 3.2 GHz with bias_ref biasing it
and lna_band beside it, and the LNA's drain network devices as they are in the
extracted netlist. The fitted values at tt, as the model bench wrote them
into its model deck in the sign-off run of section 5, are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Fitted at tt
   * - DAC string
     - Top 1.175 V, unit 83.8 ohm, header 85.6 ohm, levels on units 3, 8,
       13, 18 and 23
   * - Sub-banks 1 to 5, Cov / Cox (fF)
     - 15.0 / 58.0, 10.7 / 35.3, 11.1 / 35.9, 10.9 / 35.0, 16.5 / 57.5
   * - Sub-banks 1 to 5, Vth (V) / Vslope (mV)
     - 0.356 / 42.4, 0.380 / 39.0, 0.392 / 37.8, 0.404 / 37.1, 0.408 / 37.7
   * - Sub-banks 1 to 5, incline (fF/V) / depletion ratio
     - 6.4 / 0.134, 6.0 / 0.098, 8.4 / 0.105, 11.8 / 0.090, 10.8 / 0.084
   * - Resonator node
     - 23.4 and 23.5 fF fixed
   * - Level nets
     - 4.16 to 4.48 pF, of which 3.12 to 3.41 pF is the idle telemetry-band
       resonator's load
   * - Taps and cross-coupling
     - 213.8 and 213.7 fF, 109.5 fF
   * - Coils at 2.43 GHz
     - Arms 10 nH with 10.18 ohm, stub 1.04 nH with 1.06 ohm
   * - Band switches
     - 4.97 ohm each, with 96.1 and 55.6 fF beside the input switch and 57.5
       and 98.0 fF beside the output switch
   * - LNA input
     - 48.0 ohm, 8.05 nH, 0.568 pF, 70.1 fF shunt
   * - LNA gain
     - 35.4 mS with a 20.5 ps delay
   * - LNA noise
     - 0.569 nV/rtHz at the input

The model is then run over all 32 codes, and so is the transistors' AC of
the front end. The agreement of the model with the transistors at each
corner of the sign-off run is given below: the centre error at the three
codes whose model centres lie nearest 2.36, 2.43 and 2.50 GHz, the largest
centre error over the codes whose transistor centres lie from 2.33 to
2.53 GHz, and the coverage of the model over every code beside the
transistors' coverage from the tune bench. The largest errors lie at the
ends of the C-V law, outside that range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Centre error, tuned codes (%)
     - Centre error, every code (MHz)
     - Model coverage (MHz)
     - Transistor coverage (MHz)
   * - tt
     - 0.1891
     - 4.488
     - 8.13
     - 8.313
   * - ss_cold
     - 0.1872
     - 4.726
     - 10.004
     - 10.162
   * - ss_hot
     - 0.1679
     - 4.244
     - 9.257
     - 9.296
   * - ff_hot
     - 0.1563
     - 3.732
     - 7.6
     - 7.988
   * - ss_cold_fastpass
     - 0.1716
     - 4.316
     - 7.788
     - 8.109

.. figure:: model.png
   :width: 640

   Model centre of every code against the transistors' centres at tt (from
   the tune bench at every code and from the model bench at its three
   codes), and the model's passbands against the transistors' at those three
   codes.

9. Layout
---------

The LNA core and the resonator core are drawn by one Magic Tcl script each
(layout/lna_core.tcl and layout/resonator_core.tcl) from the kit's device
generators, and ``make layout`` writes their GDS. The coils lie outside the
drawn cells, because Magic extracts no inductance. Both cores have zero DRC
errors and match their schematics in LVS in the sign-off runs of their own
configurations, and every transistor figure of section 5 uses the netlists
that signoff extracts from them. The bias reference, the DAC and the
sequencer are not drawn and are simulated from their SPICE netlists.

The LNA's source and drain bands carry Metal3 to Metal5 on continuous via
fields, with TopMetal1 on the source strap and at the drain landing, so every
strap and via field on its DC path stays within the densities of the kit's
technology LEF at 4.38 mA, the highest LNA current of any corner. The two
cores are summarised below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Extracted devices
     - Matching
   * - lna_core
     - 147.1 x 76.2
     - 155 MOS fingers, 4 rppd, 5 cmim
     - M1 in three blocks of 25 fingers with the replica's two fingers
       between them, M2 likewise with the replica cascode
   * - resonator_core
     - 113.8 x 238.5
     - 50 MOS fingers, 19 cmim, 2 rppd
     - node_a and node_b sub-banks and their level nets mirrored about the
       centre line

The extracted capacitance of the main nets is listed below.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted capacitance (fF)
   * - node_a, node_b
     - 22.0, 21.8
   * - res_in, rf_out
     - 6.9, 5.7
   * - LNA gate
     - 71.8, of which 18.3 to the cascode node
   * - LNA source
     - 72.2
   * - LNA cascode node
     - 120.4
   * - LNA drain
     - 77.5
   * - lna_out
     - 7.9

.. figure:: lna_core_layout.png
   :width: 420

   lna_core, 147.1 x 76.2 um.

.. figure:: resonator_core_layout.png
   :width: 220

   resonator_core, 113.8 x 238.5 um.

10. Caveats
-----------

The coils are the project's lumped model, an inductor in series with the
resistance that gives a Q of 15 at 2.43 GHz. It has no self-resonance, no
capacitance to the substrate, no mutual coupling between the coils and no Q
that changes with frequency, so the skirts far from the band and the
rejection near the transmission zeros are only as good as that model.

The kit's MOSCAP model leaves out the channel resistance in its default
quasi-static mode, so the tune rows and the model's resonator block runs use
the kit's RF mode (rfmode=1) on every MOSCAP finger of both resonator
cores, with a fixed 40 ohm gate resistance for each finger. The
wake, iip3, startup, powerdown and supply benches keep the default mode,
with the drawn cores' parallel fingers merged into one device a group.

Extraction is capacitance only. About 6 to 10 ohm of wiring in the LNA's
gate path and under 1 ohm in its source path are in no figure, which by a
hand estimate adds 0.3 to 0.5 dB to every noise figure of section 5.

The kit gives pnpMPA no mismatch draw and moves its saturation current by
only 0.87 and 1.13 at its corners, so the supply detector's simulated spread
is smaller than silicon's. With that current scaled by 0.5 and 2 the trip
stays in its window with 4 mV to spare at the high end and 1 mV at the low
end (design note 3.18). The detector's static hysteresis is 12.4 mV at
ss_hot, under the plan's 15 mV (design note 3.19).

No bench simulates the following:

- ESD protection, bond pads, the package and the board, and any inductance
  of the supply and ground returns.
- Substrate coupling between the LNA, the coils and the logic, and the
  coils' own layout.
- Blocking, compression and intermodulation away from typical (the IIP3 row
  is run at tt only).
- The wake-up transient on supply ramps slower than 100 ns (the supply
  bench covers bias_ok on them), and supply noise.
- Noise of the macro while the sequencer clocks. ngspice has no periodic
  noise analysis and its devices are silent in transient, so the noise figure
  comes from .noise with the sequencer idle.
- The layout of the bias reference, the DAC, the sequencer and the
  telemetry band's cells (lna_band, band_switch and resonator_low_core),
  whose schematics carry estimated wire loads. The sequencer's routed layout
  of the stock flow is timed and checked but is not part of the macro's
  netlist.
- The telemetry band in the Verilog-A model.
- Mismatch beyond 8 fixed-seed samples at tt, and mismatch at the other
  corners, except the supply rows at ss_hot and ff_hot.

The wake benches run at reltol 1e-3 with a step of a sixteenth of the carrier
period. Their tone gain after ready lies about 0.1 dB under the AC gain at
typical.
