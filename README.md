# Humlad

Humlad is the grayscale reference of a small-panel TFT-LCD source driver, built on the sg13_hv devices of IHP SG13G2. It turns eight gamma references VIN0 to VIN7 into the 64 gray levels of a resistor string and holds them while a whole row of 132 columns is switched onto one level. It runs from 3.0 to 3.6 V and -20 to 85 C, with gray levels from 0.3 to 2.7 V.

The macro uses two-stage gamma buffering, after section 4.4 of "Two-Stage Driving Circuit for One-Chip TFT-LCD Driver IC". Eight first-stage buffers drive the reference taps of a 64-tap rsil string. Five rhigh dividers between the outputs of adjacent middle buffers feed five second-stage buffers, which drive the string halfway between. With 13 drive points, every loaded tap is close to a stiff node without a large string current. One channel of the 6-bit transmission-gate tree mux takes its tap to a panel column.

```
 VIN0..VIN7
      |
 [8 first-stage buffers] --+-- T0, T1, T8, T20, T43, T55, T62, T63
      |                    |
 [5 rhigh dividers]        |   64-tap rsil string T0..T63 -----> taps to the
      |                    |                                     other channels
 [5 second-stage buffers] -+-- T4, T14, T32, T49, T59                 |
      ^                                                    [6-bit tree mux]
 [bias, fast or low-power] <-- level shifter <-- FAST          ^       |
                              SEL0..4, ENLOW, ENHIGH -- level shifters COL --> column
 [humlad_ctrl, 1.2 V logic] --> SEL0..4, ENLOW, ENHIGH,            |
                                SHARE, FAST    SHARE -- share switch +-- CSH
```

Beyond the specification, the macro shares the columns' charge between rows: each channel has a share switch from its column to a share line CSH common to all channels, and on a row loaded with SHARE the register parts the channel from the string, shares for N_SHARE clocks and then connects the new code. It saves supply charge on the rows where the columns' polarity flips (doc/datasheet.md, Charge sharing).

## Results

These figures come from the CI run of commit 357fad4 on 2026-12-24 (`.ci/run` on a clean clone), in which `signoff run` ended SIGNOFF OPEN for signoff/humlad.toml, with only the project's own rows model_agree_codes, model_agree_lp and model_share_agree failing and all three listed in signoff/pending, and SIGNOFF PASS for signoff/humlad_drawn.toml. Every row of the specification is met, with the same figures as in the run of commit e5c9461 before charge sharing was added. The run took 124.4 CPU minutes, over the project's budget of 100 (doc/verification.rst). In every transistor row humlad_buf_n, humlad_buf_p and humlad_bias are simulated from their extracted layouts (capacitance only, fingers merged) and the string, dividers, mux and level shifters from their schematics, so the Netlist column says "extracted + schematic". The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C, wcs passives), ss_cold (3.0 V, -20 C, wcs) and ff_cold (3.6 V, -20 C, bcs). doc/datasheet.md gives the same run for a user of the macro, and doc/verification.rst gives its times and planted faults.

| Row of the specification | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Column level error, fast range (function_tt, function) | 20 mV | 0.41 | 0.47 | 0.41 | 0.31 | extracted + schematic | met |
| Column level error, low-power range (function) | 20 mV | 0.22 | 0.25 | 0.24 | 0.17 | extracted + schematic | met |
| Fast-range settling, worst of both steps (settle_fast) | 20 us | 10.7 | 14.2 | 10.8 | 8.2 | extracted + schematic | met |
| Fast-range settling, stretch (settle_fast_stretch) | 15 us | 10.7 | 14.2 | 10.8 | 8.2 | extracted + schematic | met, gates nothing |
| Low-power-range settling (settle_lp) | 45 us | 14.6 | 19.5 | 14.7 | 11.1 | extracted + schematic | met |
| Tap error over 20 mismatch samples, fast range (tap_error) | 15 mV | 6.74 | 6.82 | 6.61 | 6.59 | extracted + schematic | met |
| Tap error over 20 mismatch samples, low-power range (tap_error) | 15 mV | 5.88 | 5.93 | 5.81 | 5.75 | extracted + schematic | met |
| Smallest phase margin, fast range, 1/12/132 columns (phase_margin) | 45 deg | 53.3 | 53.9 | 54.4 | 53.0 | extracted + schematic | met |
| Smallest phase margin, low-power range, 1/12/132 columns (phase_margin) | 45 deg | 59.1 | 59.7 | 59.9 | 58.6 | extracted + schematic | met |
| Quiescent current, fast range, nominal references (iq_fast) | 1.0 mA | 0.952 |  |  |  | extracted + schematic | met |
| Quiescent current, low-power range, nominal references (iq_lp) | 0.6 mA | 0.565 |  |  |  | extracted + schematic | met |
| Bias start-up, 1 us ramp (startup) | 20 us | 1.79 | 2.14 | 1.61 | 1.55 | extracted + schematic | met |
| Bias start-up, 1 ms ramp (startup) | 20 us | 0 | 0 | 0 | 0 | extracted + schematic | met |
| Model against transistors, fast-range settling (model_agree) | 10 % | 0.9 | 1.4 | 1.0 | 0.3 | model and extracted + schematic | met |
| Model's fast-range settling (ts_model_us of model_agree) |  | 10.81 | 14.79 | 10.90 | 8.21 | model |  |
| Model against transistors, five fast-range rows (model_agree_codes, the project's own) | 10 % | 19.9 | 20.3 | 49.8 | 18.8 | model and extracted + schematic | pending: missed at the first-stage drive points |
| Model against transistors, five low-power rows (model_agree_lp, the project's own) | 10 % | 19.8 | 24.5 | 17.4 | 19.2 | model and extracted + schematic | pending: missed at the drive points |
| Smallest buffer unity-gain frequency, fast range, the model's block figure (model_unity_gain, the project's own) | at least 100 kHz |  | 122.4 |  |  | extracted | met |
| Fast-range settling with a share, worse of both steps (share_settle, the project's own) | 20 us | 3.54 | 4.31 | 3.55 | 2.97 | extracted + schematic | met |
| Low-power-range settling with a share (share_settle_lp, the project's own) | 45 us | 7.01 | 9.13 | 6.57 | 5.49 | extracted + schematic | met |
| Supply charge saved by a share on a full-swing flip, worse range (share_saving, the project's own) | at least 40 % | 57.9 | 56.6 | 57.5 | 57.6 | extracted + schematic | met |
| Column level error at every row end with and without a share, both ranges (share_level, the project's own) | 20 mV | 0.41 | 0.47 | 0.41 | 0.31 | extracted + schematic | met |
| Supply charge of a share on a row with no flip, fast range (share_cost, a figure) |  | 1.807 nC | 1.812 nC | 1.829 nC | 1.803 nC | extracted + schematic |  |
| Model against transistors on the share bench's two steps (model_share_agree, the project's own) | 10 % | 55.7 | 65.0 | 4.1 | 46.0 | model and extracted + schematic | pending: the shared step to T37 at the edge of the band |
| Failures of the logic bench (logic_bench) | 0 | 0 |  |  |  | RTL and model | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 |  |  |  | RTL | met |
| Worst setup slack of humlad_ctrl, slow and fast Liberty, 5 % derate (flow_setup) | 0 ns | 8.34 |  |  |  | routed | met |
| Worst hold slack, the same (flow_hold) | 0 ns | 0.181 |  |  |  | routed | met |
| Violations after routing (flow_routed) | 0 | 0 |  |  |  | routed | met |
| Buffer on T0 with its bias alone, 132 columns, phase margin, fast / low-power (follower_phase_margin, humlad_drawn) | 45 deg | 68.0 / 74.1 | 71.1 / 76.8 | 70.0 / 75.9 | 65.0 / 71.3 | extracted | met |
| Buffer on T63 with its bias alone, 132 columns, phase margin, fast / low-power (follower_p_phase_margin, humlad_drawn) | 45 deg | 67.5 / 73.1 | 70.8 / 76.2 | 69.2 / 74.6 | 63.8 / 69.5 | extracted | met |

A start-up time of 0 means that every leg current was already within 5 % of its final value when the supply crossed 2.7 V. Every tap error and phase margin is taken from a settled state (doc/verification.rst). The stretch row for fast-range settling is met at every corner, with 14.2 us at ss_hot, at the specification's two steps; the every-code sweep (doc/codes.rst) finds code 58 at 16.8 us at ss_hot. The model holds the specification's steps within 1.5 % and the mid-string taps, but misses the drive-point codes by up to 50 % (doc/codes.rst, and the design failures). It rests on 62 Ohm string units, channel gates of twice the first width and fast-range legs of 2.75 uA, a trade that doc/string_trade.rst records.

The share rows come from bench/share.sp, which the model bench runs once a corner: the worst load split into two groups of 66 columns on mirror codes, six rows in the fast range and six in the low-power range from one power-up, with the register's share sequence at N_SHARE = 8 and a 100 ns clock. With SHARE clear the circuit and the register behave as before, and every row of the specification keeps its figure. The model of the share phase follows the shared step to T26 within 5.1 % but stands pending on the shared step to T37, where both the model's and the transistors' column touch the edge of the 0.2 % band (doc/datasheet.md, Known limitations).

![Column and tap waveforms of the settle bench at tt in the fast range](doc/settle_tt.png)

The plot was drawn by that run from its own settle waveform at tt in the fast range.

## Running it

You need ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with venv, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of the project's flow. The plots install matplotlib and its dependencies, pinned in tools/requirements-plot.txt, from the Python package index into build/plotenv. `make` builds the leaf-cell netlists from the schematics into build/ and compiles the register for ngspice's d_cosim. `make layout pex` draws the three laid-out cells and writes their merged extracted netlists, and `make layout-plots` redraws the layout plots in doc/.

The main job is the settle bench at the typical corner. It runs the whole macro with the register in Icarus, steps the column from 0.3 V to T26 and from 2.7 V to T37 at worst load in both ranges, and plots the fast-range column and tap waveforms into build/settle_tt.png:

    make settle-tt

The tests are the unit tests of the measurements, the model, the finger merge, the values comparison and the flow's figures, then the whole sign-off at all four corners in both configurations, signoff/humlad.toml and signoff/humlad_drawn.toml:

    make test

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and planted fault not yet met or built. `.ci/run` builds everything, runs `make test`, draws build/settle_tt.png and the datasheet's curves (into build/plots) from the sign-off run's own results, and prints the time of each bench at each corner, signoff/pending and the CPU time of the whole run.

The corner crossings run outside CI, with their own configuration, signoff/humlad_crossings.toml, and are recorded in doc/crossings.rst:

    make crossings

`make string-sweep` runs the settle bench in the fast range at tt and ss_hot and the iq bench at tt for a set of string units (54 to 80 Ohm), and draws doc/datasheet_string.png. doc/string_trade.rst records it. After a change to a cell, `make taps-nodesets` writes the taps bench's nodesets again from the macro's settled state at ss_cold.

The every-code record is too long for CI. `make codes` steps the column to every code from 0.3 V and from 2.7 V at worst load, in both ranges, at tt and ss_hot, on transistors (16 runs, `JOBS` at a time, about 5 CPU hours), runs the same rows on the model with its block parameters at each corner, and writes doc/codes_table.rst and doc/datasheet_codes.png; doc/codes.rst records it. `make codes-model` runs the model part again on the sweep already in build/codes. `make flow` runs the OpenROAD flow of humlad_ctrl on its own, `make area` measures the drawn cells and estimates the rest, and `make datasheet-plots` redraws the datasheet's curves from the last sign-off run in build/signoff/humlad/. `python3 tools/compare_values.py BEFORE AFTER` prints the largest change of each row between two sign-off runs' values.csv.

## Blocks

| Block | Source | Contents |
|---|---|---|
| humlad_buf_n, humlad_buf_p | xschem/, layout/humlad_buf_n.tcl, layout/humlad_buf_p.tcl | two-stage Miller buffers with class-AB output, NMOS and PMOS input pairs |
| humlad_bias | xschem/, layout/humlad_bias.tcl | self-biased reference with start-up and the range switch, 13 cascoded legs of 2.75 or 1.25 uA |
| humlad_ladder | xschem/ | 192 rsil units of 62 Ohm (202 uA), taps T0 to T63; 372 Ohm behind the worst tap, so 1.14 us of time constant with 132 columns at tt |
| humlad_divider | xschem/ | rhigh pair with ratio parameters ntop and nbot |
| humlad_mux2, humlad_lvlshift | xschem/ | HV transmission-gate pair (PMOS 16 um, NMOS 5 um), 2.87 kOhm through six levels at tt; 1.2 V to VDD level shifter |
| humlad_tgate | xschem/ | HV transmission gate with its own enable (PMOS 16 um, NMOS 5 um, both 0.45 um long): the tree's last level (ENLOW, ENHIGH) and the share switch from COL to CSH (479 Ohm at 1.5 V at tt) |
| humlad_mux4 to humlad_mux64 | spice/humlad_mux.spice | tree mux, SEL0 at the tap side, its last level two humlad_tgate on the enables of the two halves |
| humlad_core | spice/humlad_core.spice | buffers, dividers, string and bias, each buffer's inverting input a port |
| humlad | spice/humlad.spice | the macro: core with its loops closed, level shifters, one channel and its share switch |
| humlad_ctrl | rtl/humlad_ctrl.sv, flow/humlad_ctrl/ | code, range and share register in the 1.2 V domain with the share sequence, and its OpenROAD flow at 50 MHz |
| humlad_model | model/humlad_model.sv | real-number model of the taps and of a row's settling: the string with its 13 drive points' closed loops and the column, solved every 10 ns |

The leaf cells are drawn in xschem, and doc/schematics.rst records how they are drawn and the device-for-device comparison of their netlists with those of the first circuit.

## Layout

humlad_buf_n, humlad_buf_p and humlad_bias are drawn by Magic scripts, which place the kit's device generators and draw every wire by hand. The two buffers share their geometry procedures and their two output rows through layout/geometry.tcl. `make layout` writes their GDS into build/layout/.

| Cell | Script | Size | Area | Matching |
|---|---|---|---|---|
| humlad_buf_n | layout/humlad_buf_n.tcl | 167.4 x 96.8 um | 16,204 um2 | input pair as a cross-quad and first-stage mirror as A B B A, each with dummies; nbias and pref mirrors side by side; class-AB stacks beside their output devices; two 55 um MIM Miller capacitors over the devices |
| humlad_buf_p | layout/humlad_buf_p.tcl | 168.6 x 85.8 um | 14,466 um2 | PMOS input pair as a cross-quad with dummies in a well of its own tied to the tail; first-stage mirror as A B B A over B A A B with dummies; class-AB stacks beside their output devices; two 55 um MIM Miller capacitors over the devices |
| humlad_bias | layout/humlad_bias.tcl | 154.9 x 88.4 um | 13,689 um2 | the PMOS and NMOS legs each in one mirror row with dummies and their cascodes above them; the vref devices together; the rppd serpentine, whose EXTBlock layout/humlad_bias_extblock.py adds; the 12 um MIM start-up capacitor |

signoff/humlad_drawn.toml holds the three cells to zero errors in the kit's DRC deck and to an LVS match, and runs one row on each buffer type with its bias alone: humlad_buf_n as a follower on T0 (2.7 V), loaded by the string's Thevenin equivalent (1364 Ohm to T1) and a row of 132 columns, and humlad_buf_p as a follower on T63 (0.3 V), loaded by 1240 Ohm to T62 and the same row. Magic extracts every gate finger as a transistor of its own, so `make pex` merges the parallel fingers of its extracted netlist into devices of ng fingers (tools/merge_fingers.py) and keeps every extracted capacitor, and both configurations simulate that netlist. The wire loads of the drive-point nets in spice/humlad_core.spice stand for the routing between the cells and stay, since the cells' extraction does not cover it.

![Layout of humlad_buf_n](doc/humlad_buf_n_layout.png)

![Layout of humlad_buf_p](doc/humlad_buf_p_layout.png)

![Layout of humlad_bias](doc/humlad_bias_layout.png)

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | logic supply of the level shifter inputs |
| VIN0 to VIN7 | input | 0.3 to 2.7 V | gamma references |
| SEL0 to SEL4 | input | VDDL logic | tap code of the channel within the selected half of the tree |
| ENLOW, ENHIGH | input | VDDL logic | connect the tree's low half (codes 0 to 31) or high half (32 to 63) to COL; both low part the channel from its column |
| FAST | input | VDDL logic | 1 selects the fast range, 0 the low-power range |
| SHARE | input | VDDL logic | 1 closes the share switch from COL to CSH |
| COL | output | 0.3 to 2.7 V | channel output to a panel column |
| CSH | inout | 0.3 to 2.7 V | share line, common to the CSH pins of every channel |
| T0 to T63 | output | 0.3 to 2.7 V | string taps, to the muxes of the other channels |

The register humlad_ctrl has clk, rst_n (asynchronous, active low), load, code[5:0], fast_in, share_in and n_share_in[5:0], and drives sel[4:0], enable_low, enable_high, share and fast. A rising clk edge with load high takes the fields. With share_in clear the code, the half's enable and the range reach the outputs on that edge, so the range changes only at the start of a row. With share_in set the register parts the channel, closes the share switch a clock later for N_SHARE clocks, and connects the new code a clock after it opens (doc/datasheet.md, Charge sharing). Reset gives sel = 63 (the lowest level) with enable_high, fast = 1 and share = 0.

## Benches

| Bench | Deck | Kind | Prints |
|---|---|---|---|
| settle | bench/settle.sp | transient of the macro with humlad_ctrl in d_cosim, worst load | ts_us, ts_rise_us, ts_fall_us, level_error_mv, with the drift before the first measured row in the log |
| taps | bench/taps.sp | operating point of the macro by Newton from its settled state (bench/taps_nodesets.spice) and 11 us of transient after it, FAST and code from DC levels | error_mv, each tap and the largest drift over the last 10 us in the log |
| stability | bench/stability.sp | AC loop gain of each of the 13 buffers in place, probe at its inverting input, all from one power-up | pm_deg, each buffer's margin, unity-gain frequency, column load and operating-point match in the log |
| iq | bench/iq.sp | transient of the idle macro after one load | idd_ma |
| startup | bench/startup.sp | transient of the bias and its 13 buffer loads in both ranges, supply ramp of ramp_us | time_us |
| model | bench/model.py with the decks and testbench in bench/model/ | block decks for the string unit, the channel's on-resistance from 0.3 to 2.7 V, the switching delay, each buffer type's unloaded loop gain and slew and its output's dips under held current steps, in both ranges; then five rows in each range on the model in Icarus and on the transistors (the rows deck, with the register's bridges); then the share deck bench/share.sp (two groups of 66 columns on mirror codes, the register in d_cosim, six rows in each range from one power-up) and the model's share phase on its fast-range rows | ts_model_us, ts_spice_us, error_pct (the settle bench's steps), codes_error_pct, lp_error_pct, fu_fast_khz, share_ts_fast_us, share_ts_lp_us, share_saving_fast_pct, share_saving_lp_pct, share_saving_pct, share_level_error_mv, share_cost_nc, share_error_pct, with every row of both, the share deck's rows and CPU time, and the model's parameters in the log |
| loop | bench/model.py loop | the buffers' fast-range loop deck alone | fu_fast_khz (the row model_unity_gain and its planted fault) |
| logic | bench/logic.sh with tb/ | self-checking testbench of humlad_ctrl around the model in Icarus, and the reset test with every input unknown | failures, unknown_outputs |
| flow | flow/run.sh and bench/flow_post.py | the kit's OpenROAD flow on humlad_ctrl, routed, at the slow and fast Liberty corners with a 5 % derate | setup_slack_ns, hold_slack_ns, violations |
| follower | bench/follower.sp | AC loop gain of humlad_buf_n on T0 or humlad_buf_p on T63 with humlad_bias, the string's Thevenin equivalent and 132 columns (signoff/humlad_drawn.toml) | pm_deg, with its column load and operating-point match in the log |

Every reference comes from a source through 1 kOhm (bench/references.spice). A column is a line of 15 kOhm and 20 pF in 20 sections, and the far end of the drawn column is measured. The other 131 columns of the worst load are a second tree whose kit devices carry m = ncol - 1, with its own select drivers and one scaled line, placed only when ncol > 1. Settling runs from the loading clock edge to the last exit from a band of 0.2 % of the design step, and counts only when the column ends its row within 20 mV of the tap's design voltage after moving at least 90 % of the design step. Start-up counts only when every final leg current is within 30 % of design. A stability or follower run fails unless the column load that the probed tap drives, taken from the AC current into the lines at 10 Hz, is ncol x 20 pF within 5 %. How each bench finds and checks its operating point is in doc/verification.rst. The post scripts under bench/ take these figures from the waveforms, and tests/test_measure.py holds their known-answer tests.

Each bench's operating point rests on the runs that were made, not on a proof. The benches as they stand gave a value in every run of CI at the four corners, and doc/failures.rst records the variants that did not.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the macro for its user: characteristics, curves, supply current, area, layout and model |
| doc/verification.rst | the sign-off's configurations, operating points, planted faults and CI times |
| doc/crossings.rst | the corner crossings outside CI |
| doc/failures.rst | design failures, and the attempts at rows still missed |
| doc/string_trade.rst | the string's unit, the channel gates and the fast range's current against settling and supply current |
| doc/design_review.rst | the reviews of the plan and of the signed-off macro, with the run that covers each finding |
| doc/schematics.rst | how the leaf schematics are drawn |
