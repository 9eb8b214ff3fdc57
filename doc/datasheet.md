# Humlad datasheet

Humlad is the grayscale reference of a small-panel TFT-LCD source driver on the sg13_hv devices of IHP SG13G2. It turns eight gamma references VIN0 to VIN7 into the 64 gray levels T0 to T63 of a resistor string and holds each level while a whole row of up to 132 panel columns is switched onto it. One channel of the 6-bit column multiplexer is part of the macro, and the taps go out to the multiplexers of the other channels.

Each reference drives the string through a buffer of its own (two-stage Miller amplifier, class-AB output). Five rhigh dividers between the outputs of adjacent middle buffers feed five second-stage buffers, which drive the string halfway between, so 13 drive points share a row's charge. This is the two-stage gamma buffering of section 4.4 of "Two-Stage Driving Circuit for One-Chip TFT-LCD Driver IC". You set every buffer's bias with the FAST pin: the fast range, or the low-power range, which draws about 40 % less current and settles about 35 % slower.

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

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | logic supply of the level shifter inputs |
| VIN0 to VIN7 | input | 0.3 to 2.7 V | gamma references, each to a buffer input |
| SEL0 to SEL5 | input | VDDL logic | tap code of the channel, 0 selects T0 (the highest level) |
| FAST | input | VDDL logic | 1 selects the fast range, 0 the low-power range |
| COL | output | 0.3 to 2.7 V | channel output to a panel column |
| T0 to T63 | output | 0.3 to 2.7 V | string taps, to the multiplexers of the other channels |

Drive SEL0 to SEL5 and FAST from the control register humlad_ctrl in the 1.2 V domain. All six select bits then change on one clock edge, and the range changes only at the start of a row.

| humlad_ctrl port | Direction | Function |
|---|---|---|
| clk | input | row clock, 50 MHz at most |
| rst_n | input | asynchronous reset, active low: sel = 63 (the lowest level) and fast = 1 |
| load | input | a rising clk edge with load high copies code and fast_in |
| code[5:0] | input | tap code of the next row |
| fast_in | input | range of the next row |
| sel[5:0] | output | to SEL0 to SEL5 |
| fast | output | to FAST |

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 3.0 to 3.6 V |
| VDDL | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| VIN0 to VIN7 | 0.3 to 2.7 V, falling from VIN0 to VIN7, each through up to 1 kOhm |
| Column | 15 kOhm and 20 pF as a distributed line, up to 132 columns on one tap |

The design voltages of the taps follow from the references. T4, T14, T32, T49 and T59 take the dividers' ideal ratios of their two neighbouring references (3:4, 6:6, 12:11, 6:6 and 4:3), and every other tap lies between its two drive points by the string's unit counts (62 Ohm units, 22 from T0 to T1, 4 a step to T8, 2 a step to T55, 4 a step to T62 and 20 from T62 to T63). With the nominal references (2.700, 2.425, 2.075, 1.775, 1.200, 0.900, 0.550 and 0.300 V) the string carries 202 uA and the middle buffers carry no DC current.

## Characteristics

Every figure in this table comes from one CI run: `.ci/run` on a clean clone of commit b72f6af on 2026-12-23, which ran `signoff run signoff/humlad.toml` (verdict SIGNOFF PASS) and `signoff run signoff/humlad_drawn.toml` (SIGNOFF PASS) at the four corners below. In the transistor rows humlad_buf_n, humlad_buf_p and humlad_bias are simulated from their extracted layouts (capacitance only) and the rest of the macro from its schematics, which the Source column gives as "extracted + schematic". The worst load is 132 columns on the measured tap.

| Corner | Process | VDD | Temperature | Passives | VDDL |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| ss_hot | ss | 3.0 V | 85 C | wcs | 1.08 V |
| ss_cold | ss | 3.0 V | -20 C | wcs | 1.08 V |
| ff_cold | ff | 3.6 V | -20 C | bcs | 1.32 V |

| Parameter | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Column level error at the end of a row, fast range | 20 mV | 0.41 | 0.47 | 0.41 | 0.31 | extracted + schematic |
| Column level error at the end of a row, low-power range | 20 mV | 0.22 | 0.25 | 0.24 | 0.17 | extracted + schematic |
| Settling to 0.2 %, fast range, worst of both steps | 20 us | 10.7 | 14.2 | 10.8 | 8.2 | extracted + schematic |
| Settling to 0.2 %, fast range, stretch goal | 15 us | 10.7 | 14.2 | 10.8 | 8.2 | extracted + schematic |
| Settling to 0.2 %, low-power range, worst of both steps | 45 us | 14.6 | 19.5 | 14.7 | 11.1 | extracted + schematic |
| Largest tap error over 20 mismatch samples, fast range | 15 mV | 6.74 | 6.82 | 6.61 | 6.59 | extracted + schematic |
| Largest tap error over 20 mismatch samples, low-power range | 15 mV | 5.88 | 5.93 | 5.81 | 5.75 | extracted + schematic |
| Smallest phase margin of the 13 buffers, fast range, 1 / 12 / 132 columns | 45 deg | 79.4 / 76.3 / 53.3 | 80.3 / 77.2 / 53.9 | 79.1 / 76.3 / 54.4 | 78.5 / 75.5 / 53.0 | extracted + schematic |
| Smallest phase margin of the 13 buffers, low-power range, 1 / 12 / 132 columns | 45 deg | 81.5 / 79.2 / 59.1 | 82.4 / 80.0 / 59.7 | 81.2 / 79.0 / 59.9 | 80.5 / 78.2 / 58.6 | extracted + schematic |
| Quiescent supply current, fast range | 1.0 mA | 0.952 |  |  |  | extracted + schematic |
| Quiescent supply current, low-power range | 0.6 mA | 0.565 |  |  |  | extracted + schematic |
| Bias start-up from VDD crossing 2.7 V, 1 us ramp | 20 us | 1.79 | 2.14 | 1.61 | 1.55 | extracted + schematic |
| Bias start-up from VDD crossing 2.7 V, 1 ms ramp | 20 us | 0 | 0 | 0 | 0 | extracted + schematic |
| Buffer on T0 with its bias alone, 132 columns, phase margin, fast / low-power | 45 deg | 68.0 / 74.1 | 71.1 / 76.8 | 70.0 / 75.9 | 65.0 / 71.3 | extracted |
| Buffer on T63 with its bias alone, 132 columns, phase margin, fast / low-power | 45 deg | 67.5 / 73.1 | 70.8 / 76.2 | 69.2 / 74.6 | 63.8 / 69.5 | extracted |
| Fast-range settling, model |  | 10.20 | 13.60 | 10.17 | 7.74 | model |
| Model against transistors, fast-range settling | 10 % | 4.7 | 4.3 | 5.6 | 5.4 | model and extracted + schematic |

A start-up time of 0 means that every bias leg was already within 5 % of its final current when VDD crossed 2.7 V. The settling time runs from the clock edge that loads the code to the last time the far end of the column leaves a band of 0.2 % of the step, for the steps from 0.3 V to T26 (1.625 V) and from 2.7 V to T37 (1.350 V). These two taps lie farthest from a drive point.

The control register humlad_ctrl was run through the kit's OpenROAD flow in the same CI run, at 50 MHz with a 5 % derate on the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

| Parameter | Limit | Value |
|---|---|---|
| Worst setup slack, slow and fast corners | 0 ns at least | 8.95 ns |
| Worst hold slack, slow and fast corners | 0 ns at least | 0.187 ns |
| Violations after routing (DRC, antenna, slew, capacitance, fanout) | 0 | 0 |
| Failures of the logic testbench around the model (442 rows) | 0 | 0 |
| Unknown outputs after reset with every input unknown | 0 | 0 |
| Cells and their area | | 49 cells besides fill (7 registers), 695 um2, in a 141 x 145 um block with its power ring |

## Settling

The first plot shows the settle bench at tt in both ranges. Each row starts at a loading clock edge (dotted lines): code 63, code 26, code 0 and code 37. The tap dips when the 132 columns are switched onto it and its two drive points pull it back. The buffers' loops overshoot as they recover, which sets the last part of the settling time.

![Column and taps of the settle bench at tt, both ranges](datasheet_settle.png)

The second plot gives the model's settling time of every code, stepped from 0.3 V and from 2.7 V with 132 columns, in both ranges. It was made by `make records` on commit ee33a24 on 2026-12-23, with the block parameters of that command's own model bench run at tt. The slowest codes are those farthest from a drive point, T26 and T27 (10.2 us in the fast range, 11.1 us in the low-power range). The drive-point codes settle in about 4 us in the model, which is optimistic there (see Known limitations).

![Model settling time of every code at tt](model_codes.png)

The model is held to the transistors in the fast range only. In the low-power range it comes out 24 % short of the transistors at tt (11.1 us against 14.6 us), so the low-power records are a guide and not a bound.

## Settling against string current

The string's unit sets how much of the row is the column's own time constant, and the string's current flows in both ranges. The plot gives the fast-range settling at tt and ss_hot, and the quiescent current at tt in both ranges, for units from 54 to 80 Ohm with the macro's channel gates and bias. The macro uses 62 Ohm units (202 uA), which leaves 14.2 us at ss_hot and 0.565 mA in the low-power range. T26 then sees 372 Ohm of string, and with the channel's 2.87 kOhm through six levels and 132 columns the row's time constant is 1.14 us at tt and about 1.5 us at ss_hot. The curve was made on transistors by `make string-sweep` on commit aa597a2, and doc/string_trade.rst gives its table. Use it to size your row time: with the worst load, each 10 uA of string current takes about 0.24 us off the settling at ss_hot.

![Fast-range settling and quiescent current against string current](datasheet_string.png)

## Static accuracy

The tap error is the largest difference between any of the 64 taps and its design voltage, untrimmed, over 20 fixed-seed mismatch samples at each corner. The references are ideal, so the error comes from the buffers' offsets and finite gain, the dividers and the string.

![Largest tap error of each mismatch sample](datasheet_tap_error.png)

## Stability

Each buffer's loop is opened at its inverting input while the other twelve stay closed, with 1, 12 or 132 columns on the buffer's own tap. The plot gives the smallest of the 13 margins in each run. The margin falls as the columns add capacitance to the tap. At 132 columns the second-stage buffer on T32 has the smallest margin at every corner and in both ranges.

![Smallest phase margin against the columns on a tap](datasheet_phase_margin.png)

## Supply current by block

The block currents come from the model bench's buffer deck in the same CI run, at tt, where the bias and one buffer of each type have supplies of their own. Each block is loaded there by its string resistance at its design voltage and not by the rest of the macro, so the sum of the blocks lies 3 to 4 % above the macro's own quiescent current. The string current follows from the measured unit resistance (62.0 Ohm).

| Block | Count | Fast range, each | Low-power range, each |
|---|---|---|---|
| Bias core and its six NMOS-side legs | 1 | 20.7 uA | 11.5 uA |
| NMOS-input buffer, without its IB | 6 | 62.4 uA | 30.9 uA |
| PMOS-input buffer, with its IB leg | 7 | 55.8 uA | 26.1 uA |
| String, 2.4 V across 192 units | 1 | 202 uA | 202 uA |
| Whole macro, measured (iq bench) | | 952 uA | 565 uA |

The dividers were not measured on their own. The level shifters and the channel draw no static current.

## Area

humlad_buf_n, humlad_buf_p and humlad_bias are drawn, and their areas are the bounding boxes of their layouts. The other cells are not drawn, so their areas are estimates. Each is its summed device area (gate, resistor and capacitor bodies) times the ratio that the three drawn cells take together (1.99). `make area` prints this table.

| Cell | Count | Each | Total | Source |
|---|---|---|---|---|
| humlad_buf_n | 6 | 16,204 um2 | 97,226 um2 | drawn |
| humlad_buf_p | 7 | 14,466 um2 | 101,261 um2 | drawn |
| humlad_bias | 1 | 13,689 um2 | 13,689 um2 | drawn |
| humlad_ladder | 1 | 12,699 um2 | 12,699 um2 | estimated |
| humlad_divider (five) | 1 | 15,565 um2 | 15,565 um2 | estimated |
| humlad_mux2 | 63 | 38 um2 | 2,374 um2 | estimated |
| humlad_lvlshift | 7 | 33 um2 | 232 um2 | estimated |
| Analog cells | | | 0.243 mm2 | |
| humlad_ctrl | 1 | 20,508 um2 | 20,508 um2 | routed block with its power ring |

The analog cells come to 0.24 mm2 before routing between them, against the 0.16 mm2 planned for the reference. The two Miller capacitors of each buffer take 6,050 um2 of it, drawn over its devices. The estimates for the mux and level shifter cells are likely low, because their small high-voltage devices need more spacing than the drawn cells' ratio allows.

## Layout

![Layout of humlad_buf_n, 167.4 x 96.8 um](humlad_buf_n_layout.png)

![Layout of humlad_buf_p, 168.6 x 85.8 um](humlad_buf_p_layout.png)

![Layout of humlad_bias, 154.9 x 88.4 um](humlad_bias_layout.png)

The three cells pass the kit's DRC deck with zero errors and match their schematics in LVS. The input pair of each buffer is a cross-quad and its first-stage mirror is drawn as A B B A, each with dummies. The PMOS pair of humlad_buf_p sits in a well of its own, tied to the tail. Both buffers draw their NMOS and PMOS output devices, each with its class-AB stack beside it, from shared procedures. The bias legs are one mirror row of each type with dummies, and their cascodes sit above them.

## Model

For system simulation you can use model/humlad_model.sv, a real-number SystemVerilog model of the macro. It takes sel and fast and gives the column's far end (col) and the selected tap's design voltage (tap). Set its parameters to the corner you need from the table below. Every tap follows from VIN0 to VIN7 by the string's unit counts and the dividers' ideal ratios. A row that starts at a change of sel or fast settles in

    t_s = T_d + T_SR + tau ln(1 / 0.002)
    tau = (R_th + (R_on + R_line / 3) / N) N C_col
    T_SR = I_dp R_out / SR

after the slew-then-exponential settling of section 4.3 of "Two-Stage Driving Circuit for One-Chip TFT-LCD Driver IC" (equations 10 to 13). R_th is the string's resistance from the tap to its two nearest drive points in parallel, and I_dp is the nearer drive point's share of the row's step current. T_SR is the time that the drive point needs to swing back through its dip to the turning point of its recovery, which the model holds at its value at the measured current for larger currents. The column is held for T_d and T_SR and then settles exponentially with tau.

The model bench measures the parameters at each corner. These are the values of the CI run above.

| Parameter | Meaning | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| R_UNIT | string unit resistance | 62.0 Ohm | 82.7 Ohm | 59.9 Ohm | 46.1 Ohm |
| R_ON | channel on-resistance, larger of T26 and T37 | 2.87 kOhm | 5.08 kOhm | 3.75 kOhm | 1.85 kOhm |
| T_DELAY | level shifter and mux delay | 5.1 ns | 7.3 ns | 6.2 ns | 3.5 ns |
| R_OUT_FAST | drive point's dip over its current, fast range | 200 Ohm | 265 Ohm | 188 Ohm | 153 Ohm |
| SLEW_FAST | drive point's dip over its recovery time, fast range | 0.099 V/us | 0.073 V/us | 0.092 V/us | 0.132 V/us |
| R_OUT_LP | the same, low-power range | 220 Ohm | 297 Ohm | 206 Ohm | 168 Ohm |
| SLEW_LP | the same, low-power range | 0.083 V/us | 0.063 V/us | 0.078 V/us | 0.110 V/us |
| I_REF_FAST, I_REF_LP | drive-point current at which both were taken | 1.53 mA | 1.16 mA | 1.56 mA | 2.02 mA |

## Known limitations

- The model is held to the transistors only on the two measured steps in the fast range. At the drive-point codes it is optimistic: in the CI run of commit b72f6af, the settle bench's row from T26 to code 0 took 5.69 us at tt and 7.51 us at ss_hot on transistors, while the model's every-code record gives about 4 us for the drive-point codes at tt, because the model has no term for the drive points' loop recovery. The every-code curve above comes from the model.
- The model's low-power settling is 24 % short of the transistors at tt (T26 from 0.3 V, 11.1 us against 14.6 us).
