<!-- ----------------------------------------------------------------------------
README.md   Tunable 2.4 GHz receive preselector on IHP SG13G2
----------------------------------------------------------------------------- -->

# epione-select

epione-select is a hard macro for the receive path of a wearable patient-monitor radio. It amplifies the antenna signal with a cascode LNA and selects one channel of the 2.36 to 2.50 GHz medical body-area and ISM bands with a tunable, MOSCAP-loaded T-shaped dual-mode resonator. A 5-bit word tunes the resonator through an rppd string DAC. A beta-multiplier reference biases the LNA and pre-charges its gate at wake-up, and a SystemVerilog sequencer raises `ready` once the gain has settled. The macro is built on IHP SG13G2 with sg13_lv MOS, cap_cmim and rppd, for 1.08 to 1.32 V and -20 to 85 C. The LNA core and the resonator core are drawn in Magic, and every row is signed off with their extracted netlists. A Verilog-A model, fitted to block runs at each corner, carries the records that are too long for the transistors. The datasheet is doc/datasheet.rst.

## 1. Block diagram

```
            +---------+   lna_out   +----------------+
 rf_in o----|   lna   |------------>|   resonator    |----o rf_out
            +---------+   (50 ohm)  +----------------+
               ^  ^                     ^ vtune  ^ vlev1..5
         ibias |  | pchg            +----+--------+--+
            +--+--+----+            |    tune_dac    |<---- tune4..tune0
 en o-------| bias_ref |            +----------------+
            +----+-----+                    ^ en
                 | bias_ok
            +----v-----------+
 clk o----->| wake_sequencer |----o ready
            +----------------+
```

The resonator's two arms (10 nH each) and its centre stub coil set a coupling of about 0.08, so the two modes form a passband of 8.4 to 10.8% at the tuned codes over the corners and crossings. Each resonator node carries five MOSCAP sub-banks whose sources and drains sit on staggered levels of the DAC string, so the 32 codes step the centre over about 385 MHz (2.24 to 2.62 GHz at typical, with the cores extracted) in steps of at most 22 MHz within the band. A cross-coupling cmim from the resonator input to `rf_out` places a pair of transmission zeros beside the passband.

## 2. Results

The table below gives every row of the specification, and after them the project's own rows for the supply-ramp case, with its worst figure over the five corners of the sign-off and, for the mismatch rows, over 8 fixed-seed samples at tt. The corners are the four locked ones and ss_cold_fastpass (ss, 1.08 V, -20 C, fast resistors and slow capacitors), a crossing kept as a corner because it once failed the start-up row (design note 3.9). Every figure comes from the sign-off run of commit f5022c1 made by `.ci/run` in a fresh clone on 2026-12-21. The transistor rows were simulated with lna_core and resonator_core from the netlists that signoff extracted from their layouts, and bias_ref, tune_dac and the sequencer's kit cells from their SPICE netlists. signoff's own tables call such a run schematic, because not every cell is drawn. The model rows come from the Verilog-A model fitted at each corner, the logic_bench and logic_reset rows from the RTL in Icarus, and the slack and routing rows from the sequencer through the stock OpenROAD flow. tools/results_table.py wrote the tables of this section from that run's spec folder. The run ended in SIGNOFF PASS for all three configurations. Its transistor figures are the same, to the last printed digit, as those of the earlier run of commit 64c187a.

| Row | Figure | Limit | Worst | Corner | Status |
|---|---|---|---|---|---|
| coverage | tune.coverage_mhz | at most 15 MHz | 10.671 | ss_cold | met |
| net_gain | tune.gain_db | at least -3 dB | 5.077 | ss_hot | met |
| rejection_low | tune.rej_low_db | at least 10 dB | 13.369 | ss_cold | met |
| rejection_high | tune.rej_high_db | at least 10 dB | 12.239 | ss_cold_fastpass | met |
| noise_figure | tune.nf_db | at most 7 dB | 2.652 | ss_hot | met |
| input_match | tune.s11_db | at most -7 dB | -9.044 | ff_hot | met |
| wake_time | wake.settle_ns | at most 1000 ns | 368.82 | ss_cold | met |
| ready_time | wake.ready_ns | at most 1200 ns | 1126 | ss_cold | met |
| ready_order | wake.ready_margin_ns | at least 0 ns | 692.23 | ff_hot | met |
| active_power | wake.power_mw | at most 10 mW | 5.0897 | tt | met |
| powerdown_current | powerdown.idd_ua | at most 5 uA | 1.80936 | ff_hot | met |
| function_typical | wake.tone_gain_db | at least -3 dB | 6.299 | tt | met |
| function | wake.tone_gain_db | at least -3 dB | 5.202 | ss_hot | met |
| lna_stability | stability.mu_min | at least 1.0 | 1.1247 | ss_cold | met |
| bias_startup | startup.settle_ns | at most 400 ns | 281.028 | ss_cold_fastpass | met |
| coverage_mismatch | tune.coverage_mhz | at most 15 MHz | 10.436 | tt sample 1 | met |
| net_gain_mismatch | tune.gain_db | at least -3 dB | 6.023 | tt sample 5 | met |
| rejection_low_mismatch | tune.rej_low_db | at least 10 dB | 15.031 | tt sample 3 | met |
| rejection_high_mismatch | tune.rej_high_db | at least 10 dB | 14.749 | tt sample 8 | met |
| bias_startup_mismatch | startup.settle_ns | at most 400 ns | 165.919 | tt sample 8 | met |
| model_agreement | model.fc_error_pct | at most 1 % | 0.2276 | ss_hot | met |
| model_coverage | model.coverage_mhz | at most 15 MHz | 10.474 | ss_cold | met |
| logic_bench | logic.failures | at most 0 | 0 | tt | met |
| logic_reset | logic.unknown_outputs | at most 0 | 0 | tt | met |
| logic_setup_slack | flow.setup_slack_ns | at least 0 ns | 2.2901 | tt | met |
| logic_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1313 | tt | met |
| logic_route | flow.violations | at most 0 | 0 | tt | met |
| iip3 | iip3.iip3_dbm | at least -10 dBm | -7.334 | tt | met, stretch |
| net_gain_stretch | tune.gain_db | at least 3 dB | 6.219 | tt | met, stretch |
| wake_time_ramp | wake_ramp.settle_ns | at most 1000 ns | 372.78 | ss_cold | met |
| ready_time_ramp | wake_ramp.ready_ns | at most 1200 ns | 1110.44 | ss_cold | met |
| ready_order_ramp | wake_ramp.ready_margin_ns | at least 0 ns | 694.86 | ff_hot | met |
| function_ramp | wake_ramp.tone_gain_db | at least -3 dB | 5.202 | ss_hot | met |

The highest and lowest code centres of every corner, sample and crossing are given below. The corners and samples come from the same run, and the crossings from `make crossings` at commit b93809e, whose cells are those of f5022c1. The lowest highest-centre is 2.5271 GHz (ff_hot_lv) and the highest lowest-centre 2.3342 GHz (ss_hot), so the band from 2.36 to 2.50 GHz is covered with at least 12 MHz to spare at either end.

| Corner | Lowest centre (GHz) | Highest centre (GHz) | Largest in-band step (MHz) |
|---|---|---|---|
| ff_hot | 2.1643 | 2.5272 | 18.8 |
| ss_cold | 2.3282 | 2.7261 | 21.3 |
| ss_cold_fastpass | 2.2101 | 2.5399 | 18.9 |
| ss_hot | 2.3342 | 2.7244 | 19.8 |
| tt | 2.2380 | 2.6231 | 20.6 |
| tt sample 1 | 2.2375 | 2.6229 | 20.9 |
| tt sample 2 | 2.2380 | 2.6228 | 20.5 |
| tt sample 3 | 2.2386 | 2.6242 | 20.7 |
| tt sample 4 | 2.2381 | 2.6233 | 20.6 |
| tt sample 5 | 2.2379 | 2.6223 | 20.5 |
| tt sample 6 | 2.2386 | 2.6234 | 20.6 |
| tt sample 7 | 2.2380 | 2.6229 | 20.6 |
| tt sample 8 | 2.2383 | 2.6228 | 20.6 |
| ff_cold | 2.1563 | 2.5328 | 21.4 |
| ff_hot_lv | 2.1762 | 2.5271 | 17.6 |
| ff_hot_slowpass | 2.2755 | 2.7101 | 22.0 |
| ss_cold_hv | 2.3051 | 2.7283 | 22.0 |

The MOSCAP model of the kit leaves out the channel resistance in its default mode, which every run above uses. `make rfmode` (tools/rfmode_bound.sh) bounds that loss by rerunning the tune bench on the netlists of a sign-off run with the kit's RF mode (rfmode=1) on every MOSCAP finger of the extracted resonator core. On the run of commit 64c187a, whose cells are those of this run, every tune row held at every corner under the bound, with the least margin in the upper rejection (10.82 dB at ss_hot) and the coverage (14.04 MHz at ss_cold). On the schematic, where one fixed 40 ohm gate resistance serves a five-finger sub-bank, the same bound had given 8.27 dB of upper rejection (design note 2.8).

The passbands of the three tuned codes at tt and the centre of every code at each corner are plotted below, from the same sign-off run with the cores extracted, by tools/plot_datasheet.py (`make plots`). The datasheet has these and the match, noise, wake-up and model plots.

![Tuned passbands](doc/passbands.png)

![Centre frequency by code](doc/tuning.png)

## 3. Ports

The top cell `preselector` (cells/preselector.spice) has these ports, in this order.

| Port | Direction | Description |
|---|---|---|
| rf_in | in | 50 ohm antenna port, AC-coupled inside |
| rf_out | out | 50 ohm port into the mixer, AC-coupled inside |
| tune4 .. tune0 | in | Tuning word at CMOS levels, tune4 the MSB; code 0 tunes highest |
| en | in | Enable, active high. Low is power-down and clears the sequencer. en must stay low until vdd is within 1.08 to 1.32 V, unless the supply rises from 0 V to its final value in 100 ns or less, when en may be tied to vdd |
| clk | in | 32 MHz clock, 50% duty, may run during power-down |
| ready | out | High once the gain is within 1 dB of final; falls with en |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | Substrate and signal ground |

The wake-up rows of the specification are taken from the en edge with the supply already in range. The project holds a 100 ns supply ramp with en tied to the supply to the same limits, in rows of its own. A slower supply ramp with en already high is outside the specified use, because bias_ok can pulse high below 0.8 V and the sequencer may then raise ready before the supply is up. 100 ns is the slowest ramp simulated, not a measured boundary.

## 4. Blocks

Each block is one hand-written SPICE subcircuit, and each parent holds only instances and coils. The coils are the lumped model in models/coil.spice, an inductor with a series resistance for a Q of 15 at 2.43 GHz.

| Cell | File | Contents |
|---|---|---|
| lna_core | cells/lna_core.spice | Cascode pair of 262.5 um, cascoded replica at 1/37.5 whose 1.8 kohm level shift sets both cascode gates, 4 pF cascode-gate bypass, 20 kohm gate filter with its pre-charge switch, 51 fF extra gate-source cmim, DC block, output match capacitor and shunts. Drawn |
| lna | cells/lna.spice | lna_core with Lg 9.5 nH, Ls 0.96 nH, Ld 6.4 nH and the output coil 9.3 nH |
| resonator_core | cells/resonator_core.spice | Ten MOSCAP sub-banks of 56.5 um a node, their level bypasses, 28 fF node cmim, 211 fF taps, 114 fF cross-coupling, 16 pF stub bypass and the rppd feed. Drawn |
| resonator | cells/resonator.spice | resonator_core with two 10 nH arms and a 1.04 nH stub coil |
| tune_dac | cells/tune_dac.spice | 48-unit rppd string of 4.0 kohm, 32-tap transmission-gate tree (code 0 on node 12, code k on node 13+k), five level taps, header PMOS and pull-downs |
| bias_ref | cells/bias_ref.spice | Cascoded beta multiplier near weak inversion, output mirror wide enough to stay saturated under the LNA's replica, start-up, power-down footer, 330 ns pre-charge pulse and bias_ok detector |
| rf_front | cells/rf_front.spice | lna, resonator, bias_ref and tune_dac |
| wake_sequencer | rtl/wake_sequencer.sv | Clock gated by en, clear while en and bias_ok are not both high, two release stages and 27 counted periods |
| preselector | cells/preselector.spice | rf_front and wake_sequencer |

The leaf cells have these ports, in this order.

| Cell | Ports |
|---|---|
| lna_core | gin src drain lna_out ibias pchg vdd vss |
| resonator_core | res_in rf_out node_a node_b node_s vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss |
| tune_dac | tune4 tune3 tune2 tune1 tune0 en vtune vlev1 vlev2 vlev3 vlev4 vlev5 vdd vss |
| bias_ref | en ibias pchg bias_ok vdd vss |
| wake_sequencer | clk en bias_ok ready vdd vss |

The Verilog-A model model/preselector.va describes the whole macro in small signal, with the tuning code as a parameter: the DAC string's equations, a C-V law for each MOSCAP sub-bank, the resonator's coils, taps and cross-coupling with their losses, and the LNA as a two-port with an input noise source. The model bench fits it at each corner from block runs of the extracted cores, and the datasheet's section 8 gives its equations and its agreement with the transistors.

The sequencer is synthesised by Yosys (synth/wake_sequencer.tcl) to the kit's standard cells. The build writes a SPICE netlist of kit cells for transistor-level runs and a gate-level Verilog netlist that ngspice runs in d_cosim through Icarus.

## 5. Layout

The LNA core and the resonator core are each drawn by one Magic Tcl script (layout/lna_core.tcl, layout/resonator_core.tcl) from the kit's device generators. `make layout` writes their GDS to build/layout, and layout/extblock.py then adds the EXTBlock layer over the rppd bodies, which Magic does not write. The coils stay outside the drawn cells, because Magic extracts no inductance. Each core has a configuration of kind analog with one row of the project's own, and the main configuration simulates the netlist that signoff extracts from its layout in place of its schematic. The schematics of the two cores carry no estimated wire loads, since their layouts exist.

The two cores are summarised below, from the sign-off runs of their own configurations in the CI run of commit f5022c1 (section 7).

| Cell | Size | Extracted devices | Matching | Own row, worst figure | DRC and LVS |
|---|---|---|---|---|---|
| lna_core | 147.1 x 76.2 um | 155 MOS (every finger of M1 and M2 on its own), 4 rppd, 5 cmim | M1 in three blocks of 25 fingers with the replica's two fingers between them, M2 likewise with the replica cascode | S21 of the LNA alone at 2.43 GHz at least 13 dB: 13.39 dB at ff_hot | zero errors, match |
| resonator_core | 114.6 x 236.7 um | 50 MOS fingers, 19 cmim, 2 rppd | node_a and node_b sub-banks and their level nets mirrored about the centre line | insertion loss at code 16 at most 9 dB: 8.72 dB at ff_hot | zero errors, match |

The extracted capacitance of the main nets is given below against the wire loads that the schematics carried before the cores were drawn.

| Net | Extracted | Earlier estimate |
|---|---|---|
| node_a, node_b | 22.4 fF, 22.2 fF | 10 fF each |
| res_in, rf_out | 6.9 fF, 5.8 fF | 5 fF each |
| LNA gate | 69.5 fF (17.6 fF of it to casc) | 10 fF |
| LNA src | 61.2 fF | 10 fF |
| LNA casc | 116.6 fF | 5 fF |
| LNA drain | 67.0 fF | 10 fF |
| lna_out | 7.9 fF | 10 fF |

About 15 fF of each resonator node's capacitance comes from the generator's MOSCAP fingers themselves. The node cmim was re-centred on the extracted core (28 fF against 42 fF on the schematic design), so the schematics alone tune 50 to 110 MHz higher than the extracted cores (at ss_hot, bottom and top codes). The layouts are shown below (lna_core left, resonator_core right), drawn by tools/plot_layout.py from build/layout.

<img src="doc/lna_core_layout.png" alt="lna_core layout" width="420"> <img src="doc/resonator_core_layout.png" alt="resonator_core layout" width="220">

## 6. Building and signing off

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, OpenVAF, Yosys with read_slang, Icarus Verilog, Magic, Netgen, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, a Python with KLayout's module (`$PYTHON_EXE`), Python 3 with venv, and `signoff`, the sign-off command of this machine. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed into `.venv` from requirements.txt by the first command.

| Command | What it does |
|---|---|
| `make` | Builds the Python environment, the sequencer netlists, the layouts and the model, runs every bench of the macro at the typical corner, and prints the results table |
| `make check` | Builds everything, runs the measurement tests, then `signoff run` on every configuration in signoff/ (lna_core, preselector and resonator_core), the whole sign-off at every corner |
| `make layout` | Builds the GDS of the two drawn cores |
| `make crossings` | Runs tune, stability, startup, powerdown and the en-edge wake case at the five crossings of benches/crossings.toml, outside CI |
| `make records` | Writes the model's tuning calibration and the passbands of every code at every corner and at -20, 27 and 85 C to doc/records, outside CI, about 3 minutes on 2 cores |
| `make rfmode` | Reruns the tune bench with the MOSCAPs in the kit's RF mode on the cells of the last sign-off run, outside CI |
| `make plots` | Draws the datasheet plots from the last sign-off run into doc |

The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open-items list, `signoff/pending`, and SIGNOFF FAIL or ERROR fails continuous integration. `.ci/run` installs what it needs, calls `make check` and prints the open items.

Block benches that carry no rows are kept for design: `signoff sim signoff/preselector.toml lna_ac --corner tt` (also resonator_sweep and seq_cosim).

## 7. Run times

The command benches print their own CPU time, and the decks' times are the wall times of their single-core runs. All are from the sign-off run of commit f5022c1, in which signoff ran up to eight runs side by side on eight cores. `.ci/run` took 53 minutes 24 seconds of wall time in all, of which the preselector configuration took 2800 s for the rows and 290 s for its three planted faults, and the two drawn cores about a minute each.

| Bench | Corner | Seconds | Kind |
|---|---|---|---|
| flow | tt | 111.2 | CPU |
| iip3 | tt | 443.0 | CPU |
| logic | tt | 0.3 | CPU |
| model | ff_hot | 18.2 | CPU |
| model | ss_cold | 24.5 | CPU |
| model | ss_cold_fastpass | 20.2 | CPU |
| model | ss_hot | 18.7 | CPU |
| model | tt | 20.0 | CPU |
| powerdown | ff_hot | 68 | wall |
| powerdown | ss_cold | 76 | wall |
| powerdown | ss_cold_fastpass | 61 | wall |
| powerdown | ss_hot | 73 | wall |
| powerdown | tt | 60 | wall |
| stability | ff_hot | 27 | wall |
| stability | ss_cold | 28 | wall |
| stability | ss_cold_fastpass | 30 | wall |
| stability | ss_hot | 32 | wall |
| stability | tt | 29 | wall |
| startup | ff_hot | 76 | wall |
| startup | ss_cold | 75 | wall |
| startup | ss_cold_fastpass | 74 | wall |
| startup | ss_hot | 74 | wall |
| startup | tt | 80 | wall |
| startup | tt_sample_1 | 64 | wall |
| startup | tt_sample_2 | 75 | wall |
| startup | tt_sample_3 | 98 | wall |
| startup | tt_sample_4 | 94 | wall |
| startup | tt_sample_5 | 102 | wall |
| startup | tt_sample_6 | 98 | wall |
| startup | tt_sample_7 | 95 | wall |
| startup | tt_sample_8 | 97 | wall |
| tune | ff_hot | 74.0 | CPU |
| tune | ss_cold | 125.7 | CPU |
| tune | ss_cold_fastpass | 95.1 | CPU |
| tune | ss_hot | 98.0 | CPU |
| tune | tt | 105.4 | CPU |
| tune | tt_sample_1 | 94.8 | CPU |
| tune | tt_sample_2 | 92.5 | CPU |
| tune | tt_sample_3 | 138.7 | CPU |
| tune | tt_sample_4 | 98.9 | CPU |
| tune | tt_sample_5 | 92.2 | CPU |
| tune | tt_sample_6 | 84.4 | CPU |
| tune | tt_sample_7 | 91.0 | CPU |
| tune | tt_sample_8 | 95.4 | CPU |
| wake | ff_hot | 1370.4 | CPU |
| wake | ss_cold | 1326.9 | CPU |
| wake | ss_cold_fastpass | 1323.3 | CPU |
| wake | ss_hot | 1279.5 | CPU |
| wake | tt | 1406.0 | CPU |
| wake_ramp | ff_hot | 1346.4 | CPU |
| wake_ramp | ss_cold | 1277.9 | CPU |
| wake_ramp | ss_cold_fastpass | 1409.5 | CPU |
| wake_ramp | ss_hot | 1177.9 | CPU |
| wake_ramp | tt | 1363.5 | CPU |

CI is over its aim of 30 minutes because of the wake transients. Each takes 1180 to 1410 CPU seconds with the cores extracted, against about 700 s on the schematics, because the extracted netlist lists every finger of M1, M2 and the MOSCAPs as a device of its own (205 devices in place of 14), and ten of them (two cases at five corners) share eight cores. An extraction with merged fingers was tried and dropped (design note 4.3). Against the CPU budgets of the plan, the wake benches take 2.0 to 2.4 times their 10 minutes a corner, tune takes 74 to 139 s against 90 s, iip3 443 s and the flow bench 111 s against 1 minute, and the startup deck 74 to 102 s of wall time against 1 minute. The model bench takes 18 to 25 s against 2 minutes, and powerdown, stability and logic are within their budgets.

## 8. Benches

Each row of the specification names a figure BENCH.NAME, and the benches below print them. The command benches are Python scripts that write their own ngspice decks around the corner's models and the cells that signoff supplies, and the others are plain ngspice decks. The measurement code is the package `measure`, with known-answer tests in `tests/`.

| Bench | Kind | What it runs |
|---|---|---|
| tune | command | rf_front AC from 1.8 to 3.2 GHz at all 32 codes, the codes nearest 2.36, 2.43 and 2.50 GHz, and .noise at those codes |
| wake | command | The code nearest 2.40 GHz by AC, then a transient of the whole macro with a -40 dBm tone from the en edge. The sequencer runs in d_cosim |
| wake_ramp | command | The same from a 100 ns supply ramp with en tied to the supply, run beside wake |
| powerdown | deck | The whole macro with en low and the clock running, sequencer as kit-cell transistors |
| stability | deck | The LNA two-port from 0.1 to 10 GHz, biased by bias_ref. mu is printed only with the drain current within 30% of 3.75 mA and S21 above 0 dB |
| startup | deck | bias_ref, loaded by the LNA, from a forced zero state on a 20 us supply ramp with en high, then en cycled. settle_ns is printed only with the final current within 30% of its design value |
| iip3 | command | rf_front two-tone transient at the code nearest 2.43 GHz, tones 10 MHz apart at -30 dBm each |
| model | command | Block runs of the DAC, the extracted resonator core, the coils and the LNA, the model fitted to them and run over every code, and the front end's AC at the three codes whose model centres lie nearest 2.36, 2.43 and 2.50 GHz |
| logic | command | Icarus testbench of the sequencer's RTL around a behavioural bias reference, and a reset test that counts unknown values on ready, with no corners |
| flow | command | The kit's stock OpenROAD flow on the sequencer (flow/config.mk), routed, then timed at the slow Liberty for setup and the fast one for hold with a 5% derate, with the routing DRC and antenna violations counted, with no corners |

The centre of a code is the midpoint of the two -3 dB edges of S21 around its peak, and gain is S21 at that centre. Rejection is taken 300 MHz either side of the centre, below the passband peak. The noise figure is referred to 290 K with noiseless 50 ohm source and load resistors. Settling is the last time after the en edge (or after the supply reaches 90%) at which the output envelope lies more than 1 dB from the AC gain at 2.40 GHz of the same code, corner and loads. Ready moves by up to one clock period with the phase of the release against the clock, so `ready_ns` is the latest ready time over that phase and `ready_margin_ns` is the earliest ready time less the settling time, both derived from the simulated release.

The wake transient needs far more CPU than its budget, because every step of the 2.4 GHz tone evaluates some 400 PSP devices, 143 of them in the DAC and 205 in the extracted cores, where every finger is a device of its own. The wake deck therefore runs at reltol 1e-3 with a step of a sixteenth of the carrier period. Its tone gain after ready then lies 0.1 dB under the AC gain at typical.

## 9. Open items

`signoff/pending` is the one list of what is not met or not built, and `.ci/run` prints it. It holds no row, because every row of the specification has its bench and is met at every corner it names, and every part and fault is built.

Four faults are planted, each a patch in tests/faults that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| bias_startup | The start-up NOR gate of bias_ref reads the inverted detector output, so the reference stays near zero after an enable edge | bias_startup row |
| dac_header | The DAC's header PMOS drawn at a tenth of its width, so the string top sags at the slow corners | model_coverage row, through the model's block runs |
| resonator_gate_strap | The via stacks from the node_b sub-banks' gate straps to the spine left out of the resonator layout | LVS of the resonator_core configuration |
| sequencer_early_release | The period counter started from the first release stage | logic_bench row |

## 10. Documents

doc/datasheet.rst is the macro's datasheet. doc/design_review.rst holds the faults found in the plan before design and in the first-cut circuit, the fix each got and the figure or run that covers it. doc/design_notes.rst holds the design failures met while building and drawing, each with its cause and fix, and the crossing runs. doc/records holds the model's calibration and passband records, written by tools/records.py with the log of their run.
