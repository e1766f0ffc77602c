<!-- ----------------------------------------------------------------------------
README.md   Dual-band receive preselector on IHP SG13G2
----------------------------------------------------------------------------- -->

# epione-select

epione-select is a hard macro for the receive path of a wearable patient-monitor radio. It amplifies the antenna signal with a cascode LNA and selects one channel with a tunable, MOSCAP-loaded T-shaped dual-mode resonator, in one of two bands chosen by the `band` pin: the 2.36 to 2.50 GHz medical body-area and ISM bands with `band` low, and the wireless medical telemetry blocks at 1.395 to 1.400 and 1.427 to 1.432 GHz with `band` high. Each band has a resonator of its own, and series switches at the 50 ohm interfaces join the chosen one between the LNA and `rf_out`, while switched capacitors retune the LNA's matching. A 5-bit word tunes both resonators through one rppd string DAC. A beta-multiplier reference biases the LNA and pre-charges its gate at wake-up, and a SystemVerilog sequencer raises `ready` once the gain has settled. The macro is built on IHP SG13G2 with sg13_lv MOS, cap_cmim, rppd and, in the supply detector, pnpMPA, for 1.08 to 1.32 V and -20 to 85 C. The LNA core and the 2.4 GHz resonator core are drawn in Magic, and every row is signed off with their extracted netlists. The cells that the telemetry band adds are simulated from their schematics with estimated wire loads. A Verilog-A model of the 2.4 GHz band, fitted to block runs at each corner, carries the records that are too long for the transistors. The datasheet is doc/datasheet.rst.

## 1. Block diagram

```
                           band_switch, input and output switches
           +----------+ lna_out  +-------+   +---------------+   +-------+
 rf_in o---|   lna    |--------->|  o-o--|-->|   resonator   |-->|--o-o  |
           | lna_core | (50 ohm) |       |   |   (2.4 GHz)   |   |       |---o rf_out
           | lna_band |          |  o o--|-->| resonator_low |-->|--o o  |
           +----------+          +-------+   |  (telemetry)  |   +-------+
             ^  ^    ^ band          ^ band  +---------------+       ^ band
       ibias |  |                              ^ vtune  ^ vlev1..5
             |  | pchg                     +---+--------+--+
           +-+--+-----+                    |    tune_dac   |<---- tune4..tune0
 en o------| bias_ref |                    +---------------+
           +----+-----+                            ^ en
                | bias_ok
           +----v-----------+
 clk o---->| wake_sequencer |----o ready
 band o--->|                |
           +----------------+
```

The 2.4 GHz resonator's two arms (10 nH each) and its centre stub coil set a coupling of about 0.08, so the two modes form a passband of about 8 to 11% at the tuned codes over the corners and crossings. Each resonator node carries five MOSCAP sub-banks of 0.25 um fingers whose sources and drains sit on staggered levels of the DAC string, so the 32 codes step the centre over about 490 MHz (2.20 to 2.70 GHz at typical, with the cores extracted) in steps of at most 16.6 MHz between centres inside the band at typical. A cross-coupling cmim from the resonator input to `rf_out` places a pair of transmission zeros beside the passband. Every tune figure is simulated with the MOSCAP fingers in the kit's RF mode, which carries their channel loss.

The telemetry-band resonator is the same T shape scaled to 1.41 GHz. Its nodes carry three copies of each 2.4 GHz sub-bank on the same five DAC levels, so its fractional span matches the first one's (1.29 to 1.53 GHz at typical), and its coils are modelled with a Q of 15 at 1.41 GHz. Its 0.60 pF taps and 3.6 nH stub give a passband of 13 to 17%, which loses less than a 10% band would with these coils, and a 218 fF cross-coupling places its zeros near 1.13 and 1.75 GHz. Its 8 pF stub bypass series-resonates with the stub coil at 0.94 GHz, well below the band. Each of the four series band switches is a 120 um NMOS of about 5 ohm, and shunt switches hold the idle resonator's ports at ground. With `band` high, lna_band adds 0.80 pF from the gate loop to the source, 0.72 pF on the drain tank and 0.65 pF beside the output match capacitor, each through an NMOS switch.

## 2. Results

The table below gives every row of the specification, and after them the project's own rows for the supply-ramp case, the model at every code, the supply detector and the telemetry band, with its worst figure over the five corners of the sign-off and, for the mismatch rows, over 8 fixed-seed samples at tt, or at ss_hot and ff_hot for the supply rows. A row with two bounds gives the figure nearer to either. The corners are the four locked ones and ss_cold_fastpass (ss, 1.08 V, -20 C, fast resistors and slow capacitors), a crossing kept as a corner because it once failed the start-up row (design note 3.9). The 2.4 GHz rows run with `band` low, and the rows whose names end in `_telemetry` with `band` high. Every figure comes from the sign-off run of commit 1740bb1 made by `.ci/run` in a fresh clone on 2026-12-21 (CI 1740bb1 in the Run column), in which the preselector and resonator_core configurations ended in SIGNOFF PASS with every planted fault caught, and lna_core in SIGNOFF OPEN on its one pending row (section 9). The From column says how the cells were simulated. The transistor rows had lna_core and resonator_core from the netlists that signoff extracted from their layouts, and bias_ref, tune_dac, the sequencer's kit cells and the telemetry band's cells (lna_band, band_switch and resonator_low_core, with estimated wire loads) from their SPICE netlists. signoff's own tables call such a run schematic, because not every cell is drawn. The tune rows have every MOSCAP finger of both resonator cores in the kit's RF mode. The model rows come from the Verilog-A model fitted at each corner, the logic_bench and logic_reset rows from the RTL in Icarus, and the slack and routing rows from the sequencer through the stock OpenROAD flow. tools/results_table.py wrote the tables of this section from that run's spec folder. The design target of a 0 dB net gain in the telemetry band at tt, which is not a row, is met with 4.13 dB. Later commits change documents, plots, tools/plot_datasheet.py, tools/results_table.py, the band_ac design deck, which has no rows, the powerdown deck's Newton iteration limit (design note 9.14) and where the benches take the main band's grids from. The CI runs of commits 90f29da and 1ea8eee, the last of which holds every change but this sentence, ended with the same verdicts and the same figure in every row.

| Row | Figure | Limit | Worst | Corner | Status | From | Run |
|---|---|---|---|---|---|---|---|
| coverage | tune.coverage_mhz | at most 15 MHz | 10.162 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| net_gain | tune.gain_db | at least -3 dB | 3.761 | ss_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| rejection_low | tune.rej_low_db | at least 10 dB | 14.841 | ss_cold_fastpass | met | extracted cores, schematic band cells | CI 1740bb1 |
| rejection_high | tune.rej_high_db | at least 10 dB | 11.897 | ss_cold_fastpass | met | extracted cores, schematic band cells | CI 1740bb1 |
| noise_figure | tune.nf_db | at most 7 dB | 2.815 | ss_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| input_match | tune.s11_db | at most -7 dB | -14.276 | ff_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| wake_time | wake.settle_ns | at most 1000 ns | 383.68 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| ready_time | wake.ready_ns | at most 1200 ns | 999.68 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| ready_order | wake.ready_margin_ns | at least 0 ns | 584.75 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| active_power | wake.power_mw | at most 10 mW | 4.8903 | tt | met | extracted cores, schematic band cells | CI 1740bb1 |
| powerdown_current | powerdown.idd_ua | at most 5 uA | 3.60026 | ff_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| function_typical | wake.tone_gain_db | at least -3 dB | 5.577 | tt | met | extracted cores, schematic band cells | CI 1740bb1 |
| function | wake.tone_gain_db | at least -3 dB | 4.657 | ss_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| lna_stability | stability.mu_min | at least 1.0 | 1.1107 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_startup | startup.settle_ns | at most 400 ns | 184.521 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| coverage_mismatch | tune.coverage_mhz | at most 15 MHz | 8.461 | tt sample 1 | met | extracted cores, schematic band cells | CI 1740bb1 |
| net_gain_mismatch | tune.gain_db | at least -3 dB | 4.581 | tt sample 6 | met | extracted cores, schematic band cells | CI 1740bb1 |
| rejection_low_mismatch | tune.rej_low_db | at least 10 dB | 16.044 | tt sample 5 | met | extracted cores, schematic band cells | CI 1740bb1 |
| rejection_high_mismatch | tune.rej_high_db | at least 10 dB | 13.603 | tt sample 5 | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_startup_mismatch | startup.settle_ns | at most 400 ns | 117.201 | tt sample 5 | met | extracted cores, schematic band cells | CI 1740bb1 |
| model_agreement | model.fc_error_pct | at most 1 % | 0.1891 | tt | met | model | CI 1740bb1 |
| model_coverage | model.coverage_mhz | at most 15 MHz | 10.004 | ss_cold | met | model | CI 1740bb1 |
| logic_bench | logic.failures | at most 0 | 0 | tt | met | RTL in Icarus | CI 1740bb1 |
| logic_reset | logic.unknown_outputs | at most 0 | 0 | tt | met | RTL in Icarus | CI 1740bb1 |
| logic_setup_slack | flow.setup_slack_ns | at least 0 ns | 2.0113 | tt | met | routed sequencer | CI 1740bb1 |
| logic_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1207 | tt | met | routed sequencer | CI 1740bb1 |
| logic_route | flow.violations | at most 0 | 0 | tt | met | routed sequencer | CI 1740bb1 |
| iip3 | iip3.iip3_dbm | at least -10 dBm | -5.292 | tt | met, stretch | extracted cores, schematic band cells | CI 1740bb1 |
| net_gain_stretch | tune.gain_db | at least 3 dB | 4.896 | tt | met, stretch | extracted cores, schematic band cells | CI 1740bb1 |
| wake_time_ramp | wake_ramp.settle_ns | at most 1000 ns | 380.49 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| ready_time_ramp | wake_ramp.ready_ns | at most 1200 ns | 1034.57 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| ready_order_ramp | wake_ramp.ready_margin_ns | at least 0 ns | 615.99 | ss_cold_fastpass | met | extracted cores, schematic band cells | CI 1740bb1 |
| function_ramp | wake_ramp.tone_gain_db | at least -3 dB | 4.658 | ss_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| model_centre_error | model.centre_error_mhz | at most 5 MHz | 4.726 | ss_cold | met | model | CI 1740bb1 |
| bias_ok_ramp | supply.ramp_20us_v | at least 0.9 V | 0.969894 | tt | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_ok_slow_ramp | supply.ramp_1ms_v | at least 0.9 V | 0.962438 | tt | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_ok_dip | supply.dip_v | at least 0.9 V | 0.916187 | tt | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_ok_ramp_trip | supply.ramp_20us_v | at most 1.0 V | 0.979481 | ff_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_ok_slow_ramp_trip | supply.ramp_1ms_v | at most 1.0 V | 0.970714 | ff_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_ok_hysteresis | supply.hysteresis_mv | at least 15 mV | 46.0242 | ss_cold_fastpass | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_ok_ramp_mismatch | supply.ramp_20us_v | from 0.9 to 1.0 V | 0.98613 | ff_hot sample 3 | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_ok_slow_ramp_mismatch | supply.ramp_1ms_v | from 0.9 to 1.0 V | 0.977089 | ff_hot sample 3 | met | extracted cores, schematic band cells | CI 1740bb1 |
| bias_ok_dip_mismatch | supply.dip_v | at least 0.9 V | 0.909068 | ss_hot sample 8 | met | extracted cores, schematic band cells | CI 1740bb1 |
| coverage_telemetry | tune_telemetry.coverage_mhz | at most 15 MHz | 4.614 | ss_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| coverage_telemetry_mismatch | tune_telemetry.coverage_mhz | at most 15 MHz | 3.751 | tt sample 8 | met | extracted cores, schematic band cells | CI 1740bb1 |
| net_gain_telemetry | tune_telemetry.gain_db | at least -3 dB | 2.31 | ss_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| rejection_low_telemetry | tune_telemetry.rej_low_db | at least 10 dB | 16.101 | ss_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| rejection_high_telemetry | tune_telemetry.rej_high_db | at least 10 dB | 14.896 | ff_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| noise_figure_telemetry | tune_telemetry.nf_db | at most 7 dB | 3.804 | ss_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| input_match_telemetry | tune_telemetry.s11_db | at most -7 dB | -8.983 | ss_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| active_power_telemetry | tune_telemetry.power_mw | at most 10 mW | 4.8902 | tt | met | extracted cores, schematic band cells | CI 1740bb1 |
| powerdown_current_telemetry | powerdown.idd_telemetry_ua | at most 5 uA | 3.65176 | ff_hot | met | extracted cores, schematic band cells | CI 1740bb1 |
| wake_time_telemetry | wake_telemetry.settle_ns | at most 1000 ns | 391.59 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| ready_time_telemetry | wake_telemetry.ready_ns | at most 1200 ns | 999.71 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |
| ready_order_telemetry | wake_telemetry.ready_margin_ns | at least 0 ns | 576.88 | ss_cold | met | extracted cores, schematic band cells | CI 1740bb1 |

With `band` low, the highest and lowest code centres of every corner and sample of the same run, and of the crossings from `make crossings` on the same cells (design notes, section 5), are given below. The lowest highest-centre is 2.5587 GHz (ff_hot) and the highest lowest-centre 2.3352 GHz (ss_cold), so the band from 2.36 to 2.50 GHz is covered with at least 24 MHz to spare at either end. `make sweep` was last run at commit 376034f, before the telemetry band, and its figures (design note 5.1) describe that design.

| Corner | Lowest centre (GHz) | Highest centre (GHz) | Largest in-band step (MHz) |
|---|---|---|---|
| ff_hot | 2.1238 | 2.5587 | 16.0 |
| ss_cold | 2.3352 | 2.7965 | 20.3 |
| ss_cold_fastpass | 2.2307 | 2.6222 | 16.2 |
| ss_hot | 2.3182 | 2.7926 | 18.6 |
| tt | 2.2042 | 2.6951 | 16.6 |
| tt sample 1 | 2.2056 | 2.6962 | 16.9 |
| tt sample 2 | 2.2036 | 2.6942 | 16.6 |
| tt sample 3 | 2.2059 | 2.6951 | 16.5 |
| tt sample 4 | 2.2041 | 2.6951 | 16.9 |
| tt sample 5 | 2.2035 | 2.6961 | 16.8 |
| tt sample 6 | 2.2059 | 2.6950 | 16.4 |
| tt sample 7 | 2.2027 | 2.6955 | 16.8 |
| tt sample 8 | 2.2044 | 2.6939 | 16.5 |
| ff_cold | 2.1130 | 2.5958 | 18.1 |
| ff_hot_lv | 2.1462 | 2.5806 | 14.9 |
| ff_hot_slowpass | 2.2151 | 2.7240 | 19.3 |
| ss_cold_hv | 2.2654 | 2.7994 | 22.7 |

With `band` high, the highest and lowest code centres of every corner and sample of the same run are given below. The blocks need codes from 1.395 to 1.432 GHz, and the span passes both ends with at least 20 MHz to spare at every corner and sample (1.3694 GHz at the low end at ss_cold, 1.4528 GHz at the top at ff_hot).

| Corner | Lowest centre (GHz) | Highest centre (GHz) | Largest in-band step (MHz) |
|---|---|---|---|
| ff_hot | 1.2433 | 1.4528 | 7.4 |
| ss_cold | 1.3694 | 1.5909 | 9.1 |
| ss_cold_fastpass | 1.2987 | 1.4832 | 7.5 |
| ss_hot | 1.3616 | 1.5927 | 9.2 |
| tt | 1.2931 | 1.5267 | 8.0 |
| tt sample 1 | 1.2931 | 1.5267 | 8.0 |
| tt sample 2 | 1.2929 | 1.5266 | 8.0 |
| tt sample 3 | 1.2932 | 1.5263 | 7.9 |
| tt sample 4 | 1.2922 | 1.5265 | 8.1 |
| tt sample 5 | 1.2916 | 1.5264 | 8.1 |
| tt sample 6 | 1.2932 | 1.5264 | 8.0 |
| tt sample 7 | 1.2927 | 1.5268 | 8.1 |
| tt sample 8 | 1.2925 | 1.5262 | 8.0 |

Beyond the rows, the 2.4 GHz band holds margins under the RF mode at every corner, sample and crossing: rejection of at least 11.8 dB on both sides (worst 11.90 dB, upper, at ss_cold_fastpass), coverage of at most 10.2 MHz (ss_cold), net gain of at least 3.6 dB (3.64 dB at ff_hot_slowpass), and the span's ends given above. The passband is 8 to 11% wide at the tuned codes. The telemetry band holds a net gain of at least 2.3 dB, rejection of at least 14.8 dB, a noise figure of at most 3.9 dB and an S11 of at most -8.9 dB at every corner. The kit's default MOS mode, which the wake benches keep, leaves out the MOSCAPs' channel resistance (design notes 2.8 and 2.9).

The passbands of the tuned codes at tt in both bands and the centre of every code at each corner in the 2.4 GHz band are plotted below, from the same sign-off run with the cores extracted and the band cells from their schematics, by tools/plot_datasheet.py (`make plots`). The datasheet has the 2.4 GHz plots and the match, noise, wake-up and model plots.

![Tuned passbands](doc/passbands.png)

![Tuned passbands in the telemetry band](doc/passbands_telemetry.png)

![Centre frequency by code](doc/tuning.png)

## 3. Ports

The top cell `preselector` (cells/preselector.spice) has these ports, in this order.

| Port | Direction | Description |
|---|---|---|
| rf_in | in | 50 ohm antenna port, AC-coupled inside |
| rf_out | out | 50 ohm port into the mixer, AC-coupled inside |
| tune4 .. tune0 | in | Tuning word at CMOS levels, tune4 the MSB; code 0 tunes highest |
| band | in | Band select at CMOS level. Low selects 2.36 to 2.50 GHz, high the telemetry blocks at 1.395 to 1.400 and 1.427 to 1.432 GHz. A change drops ready at once and restarts its count. Every level must last at least 2 ns |
| en | in | Enable, active high. Low is power-down and clears the sequencer. en may be tied to vdd on any supply ramp |
| clk | in | 32 MHz clock, 50% duty, may run during power-down |
| ready | out | High once the gain is within 1 dB of final; falls with en |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | Substrate and signal ground |

The wake-up rows of the specification are taken from the en edge with the supply already in range. The project holds a 100 ns supply ramp with en tied to the supply to the same limits, in rows of its own. A supply detector in bias_ref holds bias_ok low until the supply passes about 0.97 V, and drops it when the supply dips below about 0.95 V, so the sequencer cannot count before the supply is up. Its trip is set by a comparison of pnpMPA emitter voltages with the supply, flat in temperature. The project's supply rows hold the rising trip from 0.90 to 1.00 V on supply ramps of 20 us and 1 ms, the lowest supply with bias_ok high through a 5 us dip to 0.7 V at 0.90 V or more, and the difference of the two at 15 mV or more, at every corner and with 8 mismatch samples at ss_hot and ff_hot. `make sweep` held them at every corner combination at commit 376034f, before the telemetry band, whose cells leave bias_ref as it was (design notes 3.17 to 3.19).

## 4. Blocks

Each block is one hand-written SPICE subcircuit, and each parent holds only instances and coils. The coils are the lumped models in models/coil.spice, an inductor with a series resistance for a Q of 15 at 2.43 GHz (`coil`, for the LNA and the 2.4 GHz resonator) or at 1.41 GHz (`coil_low`, for the telemetry-band resonator). The cells new with the telemetry band (lna_band, band_switch and resonator_low_core) are not drawn, and their schematics carry estimated wire loads.

| Cell | File | Contents |
|---|---|---|
| lna_core | cells/lna_core.spice | Cascode pair of 262.5 um, cascoded replica at 1/37.5 whose 1.8 kohm level shift sets both cascode gates, 4 pF cascode-gate bypass, 20 kohm gate filter with its pre-charge switch, 51 fF extra gate-source cmim, DC block, output match capacitor and shunts. Drawn, with its DC straps sized for 4.38 mA |
| lna_band | cells/lna_band.spice | Band buffer and three cmims switched in with `band` high: 0.80 pF from the gate loop to the source through a 40 um switch, 0.72 pF from the drain to ground and 0.65 pF from the drain to lna_out through 50 um switches |
| lna | cells/lna.spice | lna_core and lna_band with Lg 8.0 nH, Ls 0.96 nH, Ld 5.55 nH and the output coil 10.1 nH |
| band_switch | cells/band_switch.spice | Band buffer, four 120 um series switches joining lna_out and rf_out to the chosen resonator, with their gates fed through 10 kohm, four 20 um shunt switches holding the idle resonator's ports, and 20 kohm bleeds |
| resonator_core | cells/resonator_core.spice | Ten MOSCAP sub-banks of 0.25 um fingers, 90.6 um a node, their level bypasses, 6 fF node cmim, 211 fF taps, 108 fF cross-coupling, 16 pF stub bypass and the rppd feed. Drawn |
| resonator | cells/resonator.spice | resonator_core with two 10 nH arms and a 1.04 nH stub coil |
| resonator_low_core | cells/resonator_low_core.spice | Thirty MOSCAP sub-bank devices, three copies of each 2.4 GHz one a node, 1.5 pF level bypasses, 0.60 pF taps, 218 fF cross-coupling, 8 pF stub bypass fed from vtune through about 1 kohm |
| resonator_low | cells/resonator_low.spice | resonator_low_core with two 10 nH arms and a 3.6 nH stub coil, modelled with a Q of 15 at 1.41 GHz |
| tune_dac | cells/tune_dac.spice | 48-unit rppd string of 4.0 kohm, 32-tap transmission-gate tree (code 0 on node 12, code k on node 13+k) wide enough for both resonator banks, five level taps on nodes 3, 8, 13, 18 and 23, header PMOS and pull-downs |
| bias_ref | cells/bias_ref.spice | Cascoded beta multiplier near weak inversion, its 1 um vgp devices on a rail gated off in power-down, output mirror of ratio 9.4, start-up, power-down footer, 330 ns pre-charge pulse, bias_ok detector, and a supply detector of seventeen pnpMPA units, rppd taps and a two-stage comparator |
| rf_front | cells/rf_front.spice | lna, band_switch, both resonators, bias_ref and tune_dac |
| wake_sequencer | rtl/wake_sequencer.sv | Clock gated by en, two band stages that the clear leaves alone, clear while en and bias_ok are not both high or the band differs from its second stage, two release stages, 24 counted periods, and ready gated by the band's equality with its second stage |
| preselector | cells/preselector.spice | rf_front and wake_sequencer |

The leaf cells have these ports, in this order.

| Cell | Ports |
|---|---|
| lna_core | gin src drain lna_out ibias pchg vdd vss |
| resonator_core | res_in rf_out node_a node_b node_s vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss |
| tune_dac | tune4 tune3 tune2 tune1 tune0 en vtune vlev1 vlev2 vlev3 vlev4 vlev5 vdd vss |
| bias_ref | en ibias pchg bias_ok vdd vss |
| lna_band | gin src drain lna_out band vdd vss |
| band_switch | lna_out high_in high_out low_in low_out rf_out band vdd vss |
| resonator_low_core | res_in rf_out node_a node_b node_s vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss |
| wake_sequencer | clk en band bias_ok ready vdd vss |

The Verilog-A model model/preselector.va describes the whole macro in small signal, with the tuning code as a parameter: the DAC string's equations, a C-V law for each MOSCAP sub-bank with a rise in strong inversion and a depletion share of its own, the resonator's coils, taps and cross-coupling with their losses, the band switches as series resistances between shunt admittances, the idle telemetry-band resonator's load on the level nets, and the LNA as a two-port with an input noise source. It covers the 2.4 GHz band, with `band` low. The model bench fits it at each corner from block runs of the extracted cores, with the MOSCAPs in the kit's RF mode, and compares it with the transistors at every code. The datasheet's section 8 gives its equations and its agreement.

The sequencer is synthesised by Yosys (synth/wake_sequencer.tcl) to the kit's standard cells. The build writes a SPICE netlist of kit cells for transistor-level runs and a gate-level Verilog netlist that ngspice runs in d_cosim through Icarus.

## 5. Layout

The LNA core and the resonator core are each drawn by one Magic Tcl script (layout/lna_core.tcl, layout/resonator_core.tcl) from the kit's device generators. `make layout` writes their GDS to build/layout, and layout/extblock.py then adds the EXTBlock layer over the rppd bodies, which Magic does not write. The coils stay outside the drawn cells, because Magic extracts no inductance. Each core has a configuration of kind analog with one row of the project's own, and the main configuration simulates the netlist that signoff extracts from its layout in place of its schematic. The schematics of the two cores carry no estimated wire loads, since their layouts exist.

The two cores are summarised below, from the sign-off runs of their own configurations in the CI run of commit 1740bb1 (section 7). The lna_core configuration's row now runs the LNA with lna_band beside the extracted core, and lna_band is not drawn, so signoff holds that row on lna_band's schematic and lists it as open.

| Cell | Size | Extracted devices | Matching | Own row, worst figure | DRC and LVS |
|---|---|---|---|---|---|
| lna_core | 147.1 x 76.2 um | 155 MOS (every finger of M1 and M2 on its own), 4 rppd, 5 cmim | M1 in three blocks of 25 fingers with the replica's two fingers between them, M2 likewise with the replica cascode | S21 of the LNA alone at 2.43 GHz at least 13 dB: 13.22 dB at ff_hot, lna_band from its schematic | zero errors, match |
| resonator_core | 113.8 x 238.5 um | 50 MOS fingers, 19 cmim, 2 rppd | node_a and node_b sub-banks and their level nets mirrored about the centre line | insertion loss at code 16 at most 9 dB: 8.57 dB at ff_hot | zero errors, match |

The LNA's source and drain bands carry Metal3 to Metal5 on continuous via fields, with TopMetal1 on the source strap and at the drain landing, and every finger column has two stacked Via1 and Via2 cuts. Every strap and via field on the DC path stays within the densities of the kit's technology LEF at 4.38 mA, the highest LNA current of any corner (design note 1.11). Extraction is capacitance only, so about 6 to 10 ohm of wiring left in the gate path and under 1 ohm in the source path are in no figure. By hand they add 0.3 to 0.5 dB to the noise figure (design note 1.13).

The extracted capacitance of the main nets is given below against the wire loads that the schematics carried before the cores were drawn.

| Net | Extracted | Earlier estimate |
|---|---|---|
| node_a, node_b | 22.0 fF, 21.8 fF | 10 fF each |
| res_in, rf_out | 6.9 fF, 5.7 fF | 5 fF each |
| LNA gate | 71.8 fF (18.3 fF of it to casc) | 10 fF |
| LNA src | 72.2 fF | 10 fF |
| LNA casc | 120.4 fF | 5 fF |
| LNA drain | 77.5 fF | 10 fF |
| lna_out | 7.9 fF | 10 fF |

About 15 fF of each resonator node's capacitance comes from the generator's MOSCAP fingers themselves. The node cmim is re-centred on the extracted core in the RF mode (6 fF), so the schematics alone tune higher than the extracted cores. The layouts are shown below (lna_core left, resonator_core right), drawn by tools/plot_layout.py from build/layout.

<img src="doc/lna_core_layout.png" alt="lna_core layout" width="420"> <img src="doc/resonator_core_layout.png" alt="resonator_core layout" width="220">

## 6. Building and signing off

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, OpenVAF, Yosys with read_slang, Icarus Verilog, Magic, Netgen, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, a Python with KLayout's module (`$PYTHON_EXE`), Python 3 with venv, and `signoff`, the sign-off command of this machine. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed into `.venv` from requirements.txt by the first command.

| Command | What it does |
|---|---|
| `make` | Builds the Python environment, the sequencer netlists, the layouts and the model, runs every bench of the macro at the typical corner, and prints the results table |
| `make check` | Builds everything, runs the measurement tests, then `signoff run` on every configuration in signoff/ (lna_core, preselector and resonator_core), the whole sign-off at every corner |
| `make layout` | Builds the GDS of the two drawn cores |
| `make crossings` | Runs tune, stability, startup, powerdown and the en-edge wake case at the five crossings of benches/crossings.toml, outside CI |
| `make sweep` | Runs startup, powerdown, stability and supply at all 80 combinations of process, supply, temperature and passives of benches/sweep.toml, and tune at the 32 that push the span's ends, and writes doc/records/sweep.csv, outside CI, about 45 minutes on 8 cores |
| `make band-change` | Runs the band_change bench at tt, a change from the main band to the telemetry band with en high, outside CI, about 7 CPU minutes |
| `make hbt` | Runs the supply bench with pnpMPA's saturation current scaled by 0.5 and 2 at four corners (benches/hbt_spread.toml), outside CI, under a minute on 8 cores |
| `make records` | Writes the model's tuning calibration and the passbands of every code at every corner and at -20, 27 and 85 C to doc/records, outside CI, about 3 minutes on 2 cores |
| `make plots` | Draws the datasheet plots from the last sign-off run into doc |

The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open-items list, `signoff/pending`, and SIGNOFF FAIL or ERROR fails continuous integration. `.ci/run` installs what it needs, calls `make check` and prints the open items.

Block benches that carry no rows are kept for design: `signoff sim signoff/preselector.toml lna_ac --corner tt` (also resonator_sweep, resonator_low_sweep, band_ac and seq_cosim). Pass `--samples 0` while designing, because a row with samples makes `signoff sim` start every sample at once unless `-j` is given.

## 7. Run times

The command benches print their own CPU time, and the stability deck's time is the wall time of its single-core run. All are from the sign-off run of commit 1740bb1, in which signoff ran up to ten runs side by side on eight cores. `.ci/run` took 1089 s (18 minutes 9 seconds) of wall time and 6794 CPU s (113 minutes) in all, by its own accounting, of which the preselector configuration took 845 s for the rows and 190 s for its seven planted faults, and the two drawn cores about half a minute each.

| Bench | Corner | Seconds | Kind |
|---|---|---|---|
| flow | tt | 53.1 | CPU |
| iip3 | tt | 121.0 | CPU |
| logic | tt | 0.2 | CPU |
| model | ff_hot | 35.7 | CPU |
| model | ss_cold | 35.8 | CPU |
| model | ss_cold_fastpass | 35.8 | CPU |
| model | ss_hot | 36.7 | CPU |
| model | tt | 34.8 | CPU |
| powerdown | ff_hot | 54.6 | CPU |
| powerdown | ss_cold | 53.6 | CPU |
| powerdown | ss_cold_fastpass | 53.1 | CPU |
| powerdown | ss_hot | 54.7 | CPU |
| powerdown | tt | 49.7 | CPU |
| stability | ff_hot | 16 | wall |
| stability | ss_cold | 16 | wall |
| stability | ss_cold_fastpass | 17 | wall |
| stability | ss_hot | 16 | wall |
| stability | tt | 16 | wall |
| startup | ff_hot | 15.9 | CPU |
| startup | ss_cold | 15.5 | CPU |
| startup | ss_cold_fastpass | 15.5 | CPU |
| startup | ss_hot | 15.0 | CPU |
| startup | tt | 15.4 | CPU |
| startup | tt_sample_1 | 14.8 | CPU |
| startup | tt_sample_2 | 15.7 | CPU |
| startup | tt_sample_3 | 15.3 | CPU |
| startup | tt_sample_4 | 14.8 | CPU |
| startup | tt_sample_5 | 14.6 | CPU |
| startup | tt_sample_6 | 15.1 | CPU |
| startup | tt_sample_7 | 14.5 | CPU |
| startup | tt_sample_8 | 14.9 | CPU |
| supply | ff_hot | 6.1 | CPU |
| supply | ff_hot_sample_1 | 6.4 | CPU |
| supply | ff_hot_sample_2 | 7.1 | CPU |
| supply | ff_hot_sample_3 | 6.2 | CPU |
| supply | ff_hot_sample_4 | 6.2 | CPU |
| supply | ff_hot_sample_5 | 6.4 | CPU |
| supply | ff_hot_sample_6 | 6.5 | CPU |
| supply | ff_hot_sample_7 | 6.4 | CPU |
| supply | ff_hot_sample_8 | 6.3 | CPU |
| supply | ss_cold | 6.3 | CPU |
| supply | ss_cold_fastpass | 6.2 | CPU |
| supply | ss_hot | 5.9 | CPU |
| supply | ss_hot_sample_1 | 6.1 | CPU |
| supply | ss_hot_sample_2 | 5.9 | CPU |
| supply | ss_hot_sample_3 | 6.0 | CPU |
| supply | ss_hot_sample_4 | 6.0 | CPU |
| supply | ss_hot_sample_5 | 5.8 | CPU |
| supply | ss_hot_sample_6 | 5.9 | CPU |
| supply | ss_hot_sample_7 | 6.1 | CPU |
| supply | ss_hot_sample_8 | 6.0 | CPU |
| supply | tt | 6.1 | CPU |
| tune | ff_hot | 27.8 | CPU |
| tune | ss_cold | 29.7 | CPU |
| tune | ss_cold_fastpass | 29.8 | CPU |
| tune | ss_hot | 28.2 | CPU |
| tune | tt | 27.7 | CPU |
| tune | tt_sample_1 | 27.4 | CPU |
| tune | tt_sample_2 | 27.2 | CPU |
| tune | tt_sample_3 | 26.0 | CPU |
| tune | tt_sample_4 | 26.5 | CPU |
| tune | tt_sample_5 | 26.3 | CPU |
| tune | tt_sample_6 | 26.0 | CPU |
| tune | tt_sample_7 | 25.2 | CPU |
| tune | tt_sample_8 | 25.7 | CPU |
| tune_telemetry | ff_hot | 29.7 | CPU |
| tune_telemetry | ss_cold | 28.8 | CPU |
| tune_telemetry | ss_cold_fastpass | 30.3 | CPU |
| tune_telemetry | ss_hot | 29.2 | CPU |
| tune_telemetry | tt | 28.3 | CPU |
| tune_telemetry | tt_sample_1 | 30.3 | CPU |
| tune_telemetry | tt_sample_2 | 29.7 | CPU |
| tune_telemetry | tt_sample_3 | 28.5 | CPU |
| tune_telemetry | tt_sample_4 | 28.0 | CPU |
| tune_telemetry | tt_sample_5 | 28.0 | CPU |
| tune_telemetry | tt_sample_6 | 27.7 | CPU |
| tune_telemetry | tt_sample_7 | 27.9 | CPU |
| tune_telemetry | tt_sample_8 | 27.0 | CPU |
| wake | ff_hot | 400.4 | CPU |
| wake | ss_cold | 399.9 | CPU |
| wake | ss_cold_fastpass | 400.4 | CPU |
| wake | ss_hot | 401.9 | CPU |
| wake | tt | 398.7 | CPU |
| wake_ramp | ff_hot | 409.9 | CPU |
| wake_ramp | ss_cold | 407.0 | CPU |
| wake_ramp | ss_cold_fastpass | 386.7 | CPU |
| wake_ramp | ss_hot | 397.8 | CPU |
| wake_ramp | tt | 401.7 | CPU |
| wake_telemetry | ss_cold | 218.3 | CPU |

CI is within its aims of 30 minutes and 180 CPU minutes in this run, on a machine that ran nothing else, with the telemetry band's benches inside it. The wake transients set the wall time, and signoff runs two jobs more than cores so that the eleven of them share about one wave. Each wake case took 387 to 410 CPU s after the drawn cores' parallel fingers were merged and the transient kept only the vectors it writes (design notes 4.4, 4.5 and 9.8), so the two cases of a corner took 786 to 810 s against the plan's 600 s for both, and the telemetry-band wake at ss_cold took 218 s. The tune bench took 25 to 30 s, tune_telemetry 27 to 30 s, the model bench 35 to 37 s, startup 15 to 16 s, powerdown 50 to 55 s (two transients, with `band` low and high), supply 6 to 7 s and iip3 121 s. Against the plan's budgets, wake and iip3 are over, and the rest are within.

## 8. Benches

Each row of the specification names a figure BENCH.NAME, and the benches below print them. The command benches are Python scripts that write their own ngspice decks around the corner's models and the cells that signoff supplies, and the others are plain ngspice decks. startup, powerdown and supply are plain decks too, run through benches/deck.py, which hands them the cells with the drawn cores' parallel fingers merged. The measurement code is the package `measure`, with known-answer tests in `tests/`.

| Bench | Kind | What it runs |
|---|---|---|
| tune | command | rf_front AC from 1.96 to 2.96 GHz in 8 MHz steps at all 32 codes with `band` low, with every MOSCAP finger of both resonator cores in the kit's RF mode, the codes nearest 2.36, 2.43 and 2.50 GHz swept again from 1.8 to 3.2 GHz in 2 MHz steps, and .noise at those codes |
| tune_telemetry | command | The same with `band` high, from 1.10 to 1.78 GHz in 4 MHz steps, at the codes nearest the four block edges 1.395, 1.400, 1.427 and 1.432 GHz, swept again from 0.9 to 1.9 GHz. It also prints the front end's power from its operating point |
| wake | command | The code nearest 2.40 GHz by AC, then a transient of the whole macro with a -40 dBm tone from the en edge. The sequencer runs in d_cosim |
| wake_ramp | command | The same from a 100 ns supply ramp with en tied to the supply, run beside wake |
| wake_telemetry | command | The en-edge case with `band` high and a 1.43 GHz tone, at ss_cold |
| band_change | command | At tt by `make band-change`, outside CI: the en-edge wake in the main band with a 1.43 GHz tone, then `band` raised at 1.2 us. It prints the settling to within 1 dB of the telemetry band's AC gain, the time ready takes to fall and to rise again, all from the band edge |
| powerdown | deck | The whole macro with en low and the clock running, sequencer as kit-cell transistors, with `band` low and then high |
| supply | deck | bias_ref, loaded by the LNA, with en tied to the supply, on supply ramps of 20 us and 1 ms and through a 5 us dip to 0.7 V. It prints the lowest supply at which bias_ok is high on each, and the 20 us ramp's figure less the dip's as the hysteresis |
| stability | deck | The LNA two-port from 0.1 to 10 GHz, biased by bias_ref. mu is printed only with the drain current within 30% of 3.75 mA and S21 above 0 dB |
| startup | deck | bias_ref, loaded by the LNA, from a forced zero state on a 20 us supply ramp with en high, then en cycled. settle_ns is printed only with the final current within 30% of its design value |
| iip3 | command | rf_front two-tone transient at the code nearest 2.43 GHz, tones 10 MHz apart at -30 dBm each |
| model | command | Block runs of the DAC, the extracted resonator core in the RF mode, the coils, the band switches, the idle telemetry-band resonator's load on the level nets and the LNA, the model fitted to them and run over every code, and the front end's AC at every code. It prints the centre error at the three codes whose model centres lie nearest 2.36, 2.43 and 2.50 GHz, and the largest in MHz over the codes whose transistor centres lie from 2.33 to 2.53 GHz |
| logic | command | Icarus testbench of the sequencer's RTL around a behavioural bias reference, and a reset test that counts unknown values on ready, with no corners |
| flow | command | The kit's stock OpenROAD flow on the sequencer (flow/config.mk), routed, then timed at the slow Liberty for setup and the fast one for hold with a 5% derate, with the routing DRC and antenna violations counted, with no corners |

The centre of a code is the midpoint of the two -3 dB edges of S21 around its peak, and gain is S21 at that centre. Rejection is taken 300 MHz either side of the centre, below the passband peak. The noise figure is referred to 290 K with noiseless 50 ohm source and load resistors. Settling is the last time after the en edge (or after the supply reaches 90%) at which the output envelope lies more than 1 dB from the AC gain at 2.40 GHz of the same code, corner and loads. Ready moves by up to one clock period with the phase of the release against the clock, so `ready_ns` is the latest ready time over that phase and `ready_margin_ns` is the earliest ready time less the settling time, both derived from the simulated release.

Every step of the wake transient's 2.4 GHz tone evaluates every PSP device. The wake, wake_ramp, iip3, startup, powerdown and supply benches therefore run each group of the drawn cores' fingers that share all four nets as one device with m, which takes lna_core from 155 MOS to 5 and resonator_core from 50 to 15 (design note 4.4). The telemetry band's cells are schematics with one device a group already. They take no mismatch samples, except startup and supply, where a merged group's draw scales with its whole area. The tune and model benches keep the MOSCAP fingers apart, because the RF mode's 40 ohm gate resistance belongs to each finger. The wake deck runs at reltol 1e-3 with a step of a sixteenth of the carrier period, and keeps the kit's default MOS mode, because its settling is set by the bias and the tune net and its final gain is read against an AC run of the same netlist. At tt in the run of section 2, the wake bench's AC reference at 2.40 GHz lies 0.52 dB above the tune bench's RF-mode gain at the same code's centre (5.64 against 5.12 dB at code 18, centre 2.404 GHz). The code sweeps solve one operating point first and start every code's operating point from it as a .nodeset, because with bias_ref in the circuit every one went through gmin stepping (design note 4.6).

## 9. Open items

`signoff/pending` is the one list of what is not met or not built, and `.ci/run` prints it. It holds one item: the lna_core configuration's lna_gain row, whose bench now holds lna_band, which is not drawn yet. signoff therefore fails the row on its layout and holds it on the schematic of lna_band with lna_core extracted, where it is met. Every other row of the specification and of the project has its bench and is met at every corner it names. One design target beyond the rows stays open: the supply detector's static hysteresis, 12.4 mV at ss_hot and 12.9 mV at ff_hot on 400 us ramps, is under the plan's 15 mV (design note 3.19). The row on the hysteresis, which takes the 20 us ramp's trip less the dip figure, is met with 46 mV or more. The telemetry band's cells are not drawn, and the Verilog-A model and the datasheet do not cover the telemetry band yet.

Seven faults are planted, each a patch in tests/faults that signoff applies to a copy of the project, in the eight entries below.

| Fault | Slip | Caught by |
|---|---|---|
| bias_startup | The start-up NOR gate of bias_ref reads the inverted detector output, so the reference stays near zero after an enable edge | bias_startup row |
| supply_ground_leg | The body of the supply detector's upper ground-leg resistor tied to vss in place of the n-well on the detector's rail, so bias_ok stays high deeper into a supply dip | bias_ok_dip row |
| dac_header | The DAC's header PMOS drawn at a tenth of its width, so the string top sags at the slow corners | model_coverage row, through the model's block runs |
| resonator_gate_strap | The via stacks from the node_b sub-banks' gate straps to the spine left out of the resonator layout | LVS of the resonator_core configuration |
| sequencer_early_release | The period counter started from the first release stage | logic_bench row |
| band_select_phase | The telemetry resonator's input switch takes its gate from the main band's select net, so in the telemetry band the LNA output reaches neither resonator | net_gain_telemetry row |
| band_select_main_input | The 2.4 GHz resonator's input switch takes its gate from the telemetry band's select net, so in the telemetry band the LNA output drives both resonators and the idle one's input is held to ground | net_gain_telemetry row, at ss_cold and ss_hot only and by 0.1 dB or less (design note 9.11) |
| band_select_main_input_main_band | The same patch | net_gain row, since the main band loses its input |

## 10. Documents

doc/datasheet.rst is the macro's datasheet. doc/design_review.rst holds the faults found in the plan before design, in the first-cut circuit and in the built macro (D1 to D6), the fix each got and the figure or run that covers it. doc/design_notes.rst holds the design failures met while building and drawing, each with its cause and fix, the crossing runs and the sweep of every corner combination. doc/records holds the model's calibration and passband records, written by tools/records.py with the log of their run, and the sweep record doc/records/sweep.csv, written by tools/results_table.py.
