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
                                            SEL0..5 -- level shifters COL --> column
 [humlad_ctrl, 1.2 V logic] --> SEL0..5, FAST
```

## Results

Every figure below comes from the schematic (no layout is extracted yet) and from one CI run, `.ci/run` on a clean clone of commit ce2a258 on 2026-12-22, which ran `signoff run signoff/humlad.toml` at all four corners and ended SIGNOFF OPEN. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C, wcs passives), ss_cold (3.0 V, -20 C, wcs) and ff_cold (3.6 V, -20 C, bcs).

| Row of the specification | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Column level error, fast range (function_tt, function) | 20 mV | 0.37 | 0.46 | 0.38 | 0.33 | met |
| Column level error, low-power range (function) | 20 mV | 0.22 | 0.25 | 0.24 | 0.20 | met |
| Fast-range settling, worst of both steps (settle_fast) | 20 us | 12.2 | 16.3 | 12.3 | 9.3 | met |
| Fast-range settling, stretch (settle_fast_stretch) | 15 us | 12.2 | 16.3 | 12.3 | 9.3 | missed at ss_hot, gates nothing |
| Low-power-range settling (settle_lp) | 45 us | 15.8 | 21.3 | 15.9 | 11.9 | met |
| Tap error over 20 mismatch samples, fast range (tap_error) | 15 mV | 6.29 | 6.40 | 6.23 | 6.15 | met |
| Tap error over 20 mismatch samples, low-power range (tap_error) | 15 mV | 5.57 | 5.62 | 5.57 | 5.48 | met |
| Smallest phase margin, fast range, 1/12/132 columns (phase_margin) | 45 deg | 52.6 | 53.3 | 53.8 | 52.2 | met |
| Smallest phase margin, low-power range, 1/12/132 columns (phase_margin) | 45 deg | 56.1 | 56.7 | 57.2 | 55.8 | met |
| Quiescent current, fast range (iq_fast) | 1.0 mA | 0.835 | | | | met |
| Quiescent current, low-power range (iq_lp) | 0.6 mA | 0.518 | | | | met |
| Bias start-up, 1 us ramp (startup) | 20 us | 1.70 | 2.04 | 1.53 | 1.47 | met |
| Bias start-up, 1 ms ramp (startup) | 20 us | 0 | 0 | 0 | 0 | met |

A start-up time of 0 means that every leg current was already within 5 % of its final value when the supply crossed 2.7 V. Every tap error and phase margin is taken from a settled state. In that run no tap moved by more than 0.003 uV over the last 10 us of its taps run, and every AC operating point of the stability bench lay within 0.007 mV of the settled state. The taps bench reads the taps after 100 us of transient that follows the operating point, and the stability bench takes each operating point from Newton where it converges and otherwise from a 60 us power-up, and holds it to a settled state of the drive points (see Benches). The model, the logic bench and the flow of humlad_ctrl, and the layouts of humlad_buf_n and humlad_bias are not built yet and stand in signoff/pending. The planted fault that removes the bias start-up kick devices is caught by the startup row.

In that run the benches took these ngspice times, summed over their runs (each run is single-threaded, so its time is CPU time). The whole CI run took 15.7 minutes on 8 cores and 112 CPU minutes.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| settle (2 runs a corner) | 165 s | 156 s | 367 s | 182 s |
| taps (40 runs) | 254 s | 669 s | 761 s | 221 s |
| stability (6 runs) | 356 s | 1194 s | 1679 s | 400 s |
| iq (2 runs, tt only) | 25 s | | | |
| startup (2 runs) | 41 s | 40 s | 41 s | 40 s |

![Column and tap waveforms of the settle bench at tt in the fast range](doc/settle_tt.png)

## Blocks

| Block | Source | Contents |
|---|---|---|
| humlad_buf_n, humlad_buf_p | xschem/ | two-stage Miller buffers with class-AB output, NMOS and PMOS input pairs |
| humlad_bias | xschem/ | self-biased reference with start-up and the range switch, 13 cascoded legs of 2.5 or 1.25 uA |
| humlad_ladder | xschem/ | 192 rsil units of 80 Ohm, taps T0 to T63 |
| humlad_divider | xschem/ | rhigh pair with ratio parameters ntop and nbot |
| humlad_mux2, humlad_lvlshift | xschem/ | HV transmission-gate pair, 1.2 V to VDD level shifter |
| humlad_mux4 to humlad_mux64 | spice/humlad_mux.spice | tree mux, SEL0 at the tap side |
| humlad_core | spice/humlad_core.spice | buffers, dividers, string and bias, each buffer's inverting input a port |
| humlad | spice/humlad.spice | the macro: core with its loops closed, level shifters and one channel |
| humlad_ctrl | rtl/humlad_ctrl.sv | code and range register in the 1.2 V domain |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | logic supply of the level shifter inputs |
| VIN0 to VIN7 | input | 0.3 to 2.7 V | gamma references |
| SEL0 to SEL5 | input | VDDL logic | tap code of the channel, 0 selects T0 |
| FAST | input | VDDL logic | 1 selects the fast range, 0 the low-power range |
| COL | output | 0.3 to 2.7 V | channel output to a panel column |
| T0 to T63 | output | 0.3 to 2.7 V | string taps, to the muxes of the other channels |

The register humlad_ctrl has clk, rst_n (asynchronous, active low), load, code[5:0] and fast_in, and drives sel[5:0] and fast. A rising clk edge with load high copies code and fast_in to its outputs, so the range changes only at the start of a row. Reset gives sel = 63 (the lowest level) and fast = 1.

## Running it

You need ngspice, xschem, Icarus Verilog, Python 3 with venv, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of the project's flow. The plot installs matplotlib and its dependencies, pinned in tools/requirements-plot.txt, from the Python package index into build/plotenv. `make` builds the leaf-cell netlists from the schematics into build/ and compiles the register for ngspice's d_cosim.

The main job is the settle bench at the typical corner. It runs the whole macro with the register in Icarus, steps the column from 0.3 V to T26 and from 2.7 V to T37 at worst load in both ranges, and plots the fast-range column and tap waveforms into build/settle_tt.png:

    make settle-tt

The tests are the measurement tests and the whole sign-off at all four corners:

    make test

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and planted fault not yet met or built. `.ci/run` builds everything, runs `make test`, draws build/settle_tt.png from the sign-off run's own settle waveform at tt, prints the time of each bench at each corner and prints signoff/pending.

## Benches

| Bench | Deck | Kind | Prints |
|---|---|---|---|
| settle | bench/settle.sp | transient of the macro with humlad_ctrl in d_cosim, worst load | ts_us, ts_rise_us, ts_fall_us, level_error_mv |
| taps | bench/taps.sp | operating point of the macro and 100 us of transient after it, FAST and code from DC levels | error_mv, each tap and the largest drift over the last 10 us in the log |
| stability | bench/stability.sp | AC loop gain of each of the 13 buffers in place, probe at its inverting input, each operating point from Newton or a 60 us power-up | pm_deg, each buffer's margin, unity-gain frequency and operating-point match in the log |
| iq | bench/iq.sp | transient of the idle macro after one load | idd_ma |
| startup | bench/startup.sp | transient of the bias and its 13 buffer loads in both ranges, supply ramp of ramp_us | time_us |

Every reference comes from a source through 1 kOhm. A column is a line of 15 kOhm and 20 pF in 20 sections, and the far end of the drawn column is measured. The other 131 columns of the worst load are a second tree whose kit devices carry m = ncol - 1, with its own select drivers and one scaled line, placed only when ncol > 1. Settling runs from the loading clock edge to the last exit from a band of 0.2 % of the design step, and counts only when the column ends its row within 20 mV of the tap's design voltage after moving at least 90 % of the design step. Start-up counts only when every final leg current is within 30 % of design. A taps run fails when any tap still moves by more than 10 uV over its last 10 us. A stability run fails when its settled state drifts in the same way, or when the operating point of any AC run lies more than 0.1 mV from that state at a drive point, because Newton fails at the slow corners in the low-power range and ngspice's own transient fallback stops too early. The post scripts under bench/ take these figures from the waveforms, and tests/test_measure.py holds their known-answer tests.

The design history, including the rows still missed, is in doc/failures.rst. The review of the plan and the run that covers each finding are in doc/design_review.rst.
