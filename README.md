<!-- ----------------------------------------------------------------------------
README.md   Tunable 2.4 GHz receive preselector on IHP SG13G2
----------------------------------------------------------------------------- -->

# epione-select

epione-select is a hard macro for the receive path of a wearable patient-monitor radio. It amplifies the antenna signal with a cascode LNA and selects one channel of the 2.36 to 2.50 GHz medical body-area and ISM bands with a tunable, MOSCAP-loaded T-shaped dual-mode resonator. A 5-bit word tunes the resonator through an rppd string DAC. A beta-multiplier reference biases the LNA and pre-charges its gate at wake-up, and a SystemVerilog sequencer raises `ready` once the gain has settled. The macro is built on IHP SG13G2 with sg13_lv MOS, cap_cmim and rppd, for 1.08 to 1.32 V and -20 to 85 C. The LNA core and the resonator core are drawn in Magic, and every row is signed off with their extracted netlists.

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

The resonator's two arms (10 nH each) and its centre stub coil set a coupling of about 0.08, so the two modes form a passband of {BW} over the corners. Each resonator node carries five MOSCAP sub-banks whose sources and drains sit on staggered levels of the DAC string, so the 32 codes step the centre over about {SPAN_TT} at typical, with the cores extracted) in steps of at most {STEP} within the band. A cross-coupling cmim from the resonator input to `rf_out` places a pair of transmission zeros beside the passband.

## 2. Results

The table below gives every locked row of the specification with its worst figure over the four locked corners and, for the mismatch rows, over 8 fixed-seed samples at tt. Every figure comes from the schematic netlists (no cell is drawn yet), in the sign-off run of commit 94d2c25 made by `.ci/run` in a fresh clone on 2026-12-20. tools/results_table.py wrote the table from that run's spec/values.csv. The specification binds its rows after extraction, so none of them is signed off yet, and `signoff/pending` lists that.

| Row | Figure | Limit | Worst | Corner | Status |
|---|---|---|---|---|---|
| coverage | tune.coverage_mhz | at most 15 MHz | 10.4 | ss_cold | met on the schematic |
| net_gain | tune.gain_db | at least -3 dB | 6.094 | ss_hot | met on the schematic |
| rejection_low | tune.rej_low_db | at least 10 dB | 15.328 | ss_hot | met on the schematic |
| rejection_high | tune.rej_high_db | at least 10 dB | 13.08 | ss_hot | met on the schematic |
| noise_figure | tune.nf_db | at most 7 dB | 2.424 | ss_hot | met on the schematic |
| input_match | tune.s11_db | at most -7 dB | -10.255 | ss_hot | met on the schematic |
| wake_time | wake.settle_ns | at most 1000 ns | 323.88 | ff_hot | met on the schematic |
| ready_time | wake.ready_ns | at most 1200 ns | 1074.54 | ss_cold | met on the schematic |
| ready_order | wake.ready_margin_ns | at least 0 ns | 674.56 | ff_hot | met on the schematic |
| active_power | wake.power_mw | at most 10 mW | 5.0093 | tt | met on the schematic |
| powerdown_current | powerdown.idd_ua | at most 5 uA | 2.41165 | ff_hot | met on the schematic |
| function_typical | wake.tone_gain_db | at least -3 dB | 7.86 | tt | met on the schematic |
| function | wake.tone_gain_db | at least -3 dB | 6.533 | ss_cold | met on the schematic |
| lna_stability | stability.mu_min | at least 1.0 | 1.1807 | ss_cold | met on the schematic |
| bias_startup | startup.settle_ns | at most 400 ns | 169.338 | ss_cold | met on the schematic |
| coverage_mismatch | tune.coverage_mhz | at most 15 MHz | 10.371 | tt sample 3 | met on the schematic |
| net_gain_mismatch | tune.gain_db | at least -3 dB | 7.344 | tt sample 8 | met on the schematic |
| rejection_low_mismatch | tune.rej_low_db | at least 10 dB | 16.716 | tt sample 5 | met on the schematic |
| rejection_high_mismatch | tune.rej_high_db | at least 10 dB | 15.769 | tt sample 3 | met on the schematic |
| bias_startup_mismatch | startup.settle_ns | at most 400 ns | 139.709 | tt sample 8 | met on the schematic |
| model_agreement | model.fc_error_pct | at most 1 % | none | | open, no bench yet |
| model_coverage | model.coverage_mhz | at most 15 MHz | none | | open, no bench yet |
| logic_bench | logic.failures | at most 0 | none | | open, no bench yet |
| logic_reset | logic.unknown_outputs | at most 0 | none | | open, no bench yet |
| logic_setup_slack | flow.setup_slack_ns | at least 0 ns | none | | open, no bench yet |
| logic_hold_slack | flow.hold_slack_ns | at least 0 ns | none | | open, no bench yet |
| logic_route | flow.violations | at most 0 | none | | open, no bench yet |
| iip3 | iip3.iip3_dbm | at least -10 dBm | -9.873 | tt | met on the schematic, stretch |
| net_gain_stretch | tune.gain_db | at least 3 dB | 7.652 | tt | met on the schematic, stretch |

The passbands of the three tuned codes at tt and the centre of every code at each corner are plotted below, from the same run and the schematic, by tools/plot_tuning.py.

![Tuned passbands and centre frequency by code](doc/tuning.png)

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

The sequencer is synthesised by Yosys (synth/wake_sequencer.tcl) to the kit's standard cells. The build writes a SPICE netlist of kit cells for transistor-level runs and a gate-level Verilog netlist that ngspice runs in d_cosim through Icarus.

## 5. Layout

The LNA core and the resonator core are each drawn by one Magic Tcl script (layout/lna_core.tcl, layout/resonator_core.tcl) from the kit's device generators. `make layout` writes their GDS to build/layout, and layout/extblock.py then adds the EXTBlock layer over the rppd bodies, which Magic does not write. The coils stay outside the drawn cells, because Magic extracts no inductance. Each core has a configuration of kind analog with one row of the project's own, and the main configuration simulates the netlist that signoff extracts from its layout in place of its schematic. The schematics of the two cores carry no estimated wire loads, since their layouts exist.

The two cores are summarised below, from the sign-off runs of their own configurations.

| Cell | Size | Extracted devices | Matching | Own row, worst figure | DRC and LVS |
|---|---|---|---|---|---|
| lna_core | 147.1 x 76.2 um | 155 MOS (every finger of M1 and M2 on its own), 4 rppd, 5 cmim | M1 in three blocks of 25 fingers with the replica's two fingers between them, M2 likewise with the replica cascode | S21 of the LNA alone at 2.43 GHz at least 13 dB: 13.46 dB at ff_hot | zero errors, match |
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

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Yosys with read_slang, Icarus Verilog, Magic, Netgen, a Python with KLayout's module (`$PYTHON_EXE`), Python 3 with venv, and `signoff`, the sign-off command of this machine. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed into `.venv` from requirements.txt by the first command.

| Command | What it does |
|---|---|
| `make` | Builds the Python environment, the sequencer netlists and the layouts, runs every bench of the macro at the typical corner, and prints the results table |
| `make check` | Builds everything, runs the measurement tests, then `signoff run` on every configuration in signoff/ (lna_core, preselector and resonator_core), the whole sign-off at every corner |
| `make layout` | Builds the GDS of the two drawn cores |
| `make crossings` | Runs tune, stability, startup, powerdown and the en-edge wake case at the five crossings of benches/crossings.toml, outside CI |

The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open-items list, `signoff/pending`, and SIGNOFF FAIL or ERROR fails continuous integration. `.ci/run` installs what it needs, calls `make check` and prints the open items.

Block benches that carry no rows are kept for design: `signoff sim signoff/preselector.toml lna_ac --corner tt` (also resonator_sweep and seq_cosim).

## 7. Run times

The command benches print their own CPU time, and the decks' times are the wall times of their single-core runs. All are from the same sign-off run of commit 94d2c25, in which signoff ran up to eight runs side by side on eight cores. The whole sign-off took 26 minutes of wall time (1526 s for the rows and 30 s for the planted fault), and `.ci/run` took 27 minutes in all.

| Bench | tt | ss_cold | ss_hot | ff_hot | Mismatch samples at tt |
|---|---|---|---|---|---|
| tune (CPU) | 59 s | 52 s | 44 s | 39 s | 22 to 58 s each |
| wake (CPU) | 1500 s | 1439 s | 1516 s | 1514 s | |
| iip3 (CPU) | 275 s | | | | |
| powerdown (wall) | 53 s | 50 s | 56 s | 54 s | |
| stability (wall) | 10 s | 10 s | 8 s | 10 s | |
| startup (wall) | 24 s | 23 s | 23 s | 23 s | 21 to 27 s each |

The wake bench takes 2.5 times its budget of 10 CPU minutes a corner. The other benches are within their budgets (tune 90 s, powerdown 2 minutes, the rest 1 minute) except iip3, at 4.6 CPU minutes.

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

The centre of a code is the midpoint of the two -3 dB edges of S21 around its peak, and gain is S21 at that centre. Rejection is taken 300 MHz either side of the centre, below the passband peak. The noise figure is referred to 290 K with noiseless 50 ohm source and load resistors. Settling is the last time after the en edge (or after the supply reaches 90%) at which the output envelope lies more than 1 dB from the AC gain at 2.40 GHz of the same code, corner and loads. Ready moves by up to one clock period with the phase of the release against the clock, so `ready_ns` is the latest ready time over that phase and `ready_margin_ns` is the earliest ready time less the settling time, both derived from the simulated release.

The wake transient needs far more CPU than its budget, because every step of the 2.4 GHz tone evaluates some 400 PSP devices, 143 of them in the DAC and 205 in the extracted cores, where every finger is a device of its own. The wake deck therefore runs at reltol 1e-3 with a step of a sixteenth of the carrier period. Its tone gain after ready then lies 0.1 dB under the AC gain at typical.

## 9. Open items

`signoff/pending` is the one list of what is not met or not built, and `.ci/run` prints it. It holds the rows of the Verilog-A model and of the sequencer's logic bench and flow, whose benches are not built yet, the drawn LNA and resonator cores with their extracted runs, the model itself, the model, layout and logic faults, and the crossings of the macro benches. One fault is planted, tests/faults/bias_startup.patch, a slip in the start-up circuit of bias_ref that the sign-off catches through the bias_startup row.

## 10. Documents

doc/design_review.rst holds the faults found in the plan before design, the fix each got and the figure that covers it. doc/design_notes.rst holds the design failures met while building, each with its cause and fix.
