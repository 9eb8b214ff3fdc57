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
                              SEL0..4, ENLOW, ENHIGH -- level shifters COL --> column
 [humlad_ctrl, 1.2 V logic] --> SEL0..4, ENLOW, ENHIGH,            |
                                SHARE, FAST    SHARE -- share switch +-- CSH
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | logic supply of the level shifter inputs |
| VIN0 to VIN7 | input | 0.3 to 2.7 V | gamma references, each to a buffer input |
| SEL0 to SEL4 | input | VDDL logic | tap code of the channel within the selected half of the tree |
| ENLOW, ENHIGH | input | VDDL logic | connect the tree's low half (codes 0 to 31, T0 to T31) or high half (codes 32 to 63) to COL; both low part the channel from its column |
| FAST | input | VDDL logic | 1 selects the fast range, 0 the low-power range |
| SHARE | input | VDDL logic | 1 closes the share switch from COL to CSH |
| COL | output | 0.3 to 2.7 V | channel output to a panel column |
| CSH | inout | 0.3 to 2.7 V | share line, common to the CSH pins of every channel |
| T0 to T63 | output | 0.3 to 2.7 V | string taps, to the multiplexers of the other channels |

Drive SEL0 to SEL4, ENLOW, ENHIGH, SHARE and FAST from the control register humlad_ctrl in the 1.2 V domain. The select bits and the enable of the code's half then change on one clock edge, and the range changes only at the start of a row.

| humlad_ctrl port | Direction | Function |
|---|---|---|
| clk | input | row clock, 50 MHz at most |
| rst_n | input | asynchronous reset, active low: sel = 63 (the lowest level) with enable_high set, fast = 1, share = 0 |
| load | input | a rising clk edge with load high takes code, fast_in, share_in and n_share_in |
| code[5:0] | input | tap code of the next row |
| fast_in | input | range of the next row |
| share_in | input | 1 shares the column's charge on CSH before the next row |
| n_share_in[5:0] | input | share time in clocks (N_SHARE) |
| sel[4:0] | output | to SEL0 to SEL4 (sel[5] is the code's top bit, carried by the enables) |
| enable_low, enable_high | output | to ENLOW and ENHIGH |
| share | output | to SHARE |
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

Every figure in this table comes from one CI run: `.ci/run` on a clean clone of commit 357fad4 on 2026-12-24, which ran `signoff run signoff/humlad.toml` (verdict SIGNOFF OPEN, with every row of the specification met and only the project's own model rows model_agree_codes, model_agree_lp and model_share_agree pending) and `signoff run signoff/humlad_drawn.toml` (SIGNOFF PASS) at the four corners below. In the transistor rows humlad_buf_n, humlad_buf_p and humlad_bias are simulated from their extracted layouts (capacitance only) and the rest of the macro from its schematics, which the Source column gives as "extracted + schematic". The worst load is 132 columns on the measured tap.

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
| Quiescent supply current, fast range, nominal references | 1.0 mA | 0.952 |  |  |  | extracted + schematic |
| Quiescent supply current, low-power range, nominal references | 0.6 mA | 0.565 |  |  |  | extracted + schematic |
| Bias start-up from VDD crossing 2.7 V, 1 us ramp | 20 us | 1.79 | 2.14 | 1.61 | 1.55 | extracted + schematic |
| Bias start-up from VDD crossing 2.7 V, 1 ms ramp | 20 us | 0 | 0 | 0 | 0 | extracted + schematic |
| Buffer on T0 with its bias alone, 132 columns, phase margin, fast / low-power | 45 deg | 68.0 / 74.1 | 71.1 / 76.8 | 70.0 / 75.9 | 65.0 / 71.3 | extracted |
| Buffer on T63 with its bias alone, 132 columns, phase margin, fast / low-power | 45 deg | 67.5 / 73.1 | 70.8 / 76.2 | 69.2 / 74.6 | 63.8 / 69.5 | extracted |
| Fast-range settling, model |  | 10.81 | 14.79 | 10.90 | 8.21 | model |
| Model against transistors, fast-range settling | 10 % | 0.9 | 1.4 | 1.0 | 0.3 | model and extracted + schematic |
| Model against transistors, five fast-range rows (the project's own, pending) | 10 % | 19.9 | 20.3 | 49.8 | 18.8 | model and extracted + schematic |
| Model against transistors, five low-power rows (the project's own, pending) | 10 % | 19.8 | 24.5 | 17.4 | 19.2 | model and extracted + schematic |

A start-up time of 0 means that every bias leg was already within 5 % of its final current when VDD crossed 2.7 V. The settling time runs from the clock edge that loads the code to the last time the far end of the column leaves a band of 0.2 % of the step, for the steps from 0.3 V to T26 (1.625 V) and from 2.7 V to T37 (1.350 V). These two taps lie farthest from a drive point.

The control register humlad_ctrl was run through the kit's OpenROAD flow in the same CI run, at 50 MHz with a 5 % derate on the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

| Parameter | Limit | Value |
|---|---|---|
| Worst setup slack, slow and fast corners | 0 ns at least | 8.34 ns |
| Worst hold slack, slow and fast corners | 0 ns at least | 0.181 ns |
| Violations after routing (DRC, antenna, slew, capacitance, fanout) | 0 | 0 |
| Failures of the logic testbench around the model (462 rows, shared and unshared) | 0 | 0 |
| Unknown outputs after reset with every input unknown | 0 | 0 |
| Cells and their area | | 158 cells besides fill (25 registers), 2,460 um2, in a 141 x 145 um block with its power ring |

## Settling

The first plot shows the settle bench at tt in both ranges. Each row starts at a loading clock edge (dotted lines): code 63, code 26, code 0 and code 37. The tap dips when the 132 columns are switched onto it and its two drive points pull it back. The buffers' loops overshoot as they recover, which sets the last part of the settling time.

![Column and taps of the settle bench at tt, both ranges](datasheet_settle.png)

The second plot gives the settling of every code on transistors, stepped from 0.3 V (code 63) and from 2.7 V (code 0) with 132 columns at worst load, in both ranges, at tt and ss_hot, with the model's figure for the same rows beside it (dashed). It was made by `make codes` on 2026-12-23 (transistors on the circuit of commit aa597a2, model of commit 674088d), and doc/codes.rst gives every code in a table.

![Settling of every code on transistors, with the model](datasheet_codes.png)

- The specification's steps (T26 from 0.3 V, T37 from 2.7 V) are not the slowest. In the fast range the taps next to the second-stage drive point T59 are: code 58 from 0.3 V takes 12.8 us at tt and 16.8 us at ss_hot, which is within the 20 us limit but over the stretch goal's 15 us. In the low-power range codes 31 to 33 around T32 are the slowest, 16.9 us at tt and 22.4 us at ss_hot.
- The drive-point codes settle in 4.4 to 12.2 us in the fast range at tt (5.7 to 15.9 us at ss_hot). The end codes and the first-stage drive points are the fastest; a second-stage drive point beside a long span of string is as slow as a mid-string tap.
- The column overshoots its final level by up to 92 mV (code 0 from 0.3 V, fast range, tt) and the second-stage drive points swing by 50 to 80 mV while they recover. Leave the row at least the settling time above before the gate line closes.
- The model follows the mid-string taps (94 to 100 of 102 within 10 %, median error 1.5 to 4 %) but not the drive-point codes and their neighbours, where it is off by up to +89 % (see Model and Known limitations). Take those codes' times from this plot, not from the model.

## Settling against string current

The string's unit sets how much of the row is the column's own time constant, and the string's current flows in both ranges. The plot gives the fast-range settling at tt and ss_hot, and the quiescent current at tt in both ranges, for units from 54 to 80 Ohm with the macro's channel gates and bias. The macro uses 62 Ohm units (202 uA), which leaves 14.2 us at ss_hot and 0.565 mA in the low-power range. T26 then sees 372 Ohm of string, and with the channel's 2.87 kOhm through six levels and 132 columns the row's time constant is 1.14 us at tt and about 1.5 us at ss_hot. The curve was made on transistors by `make string-sweep` on commit aa597a2, and doc/string_trade.rst gives its table. Use it to size your row time: with the worst load, each 10 uA of string current takes about 0.24 us off the settling at ss_hot.

![Fast-range settling and quiescent current against string current](datasheet_string.png)

## Charge sharing

Before a row is driven, the columns can share their charge on CSH, a line common to the CSH pins of every channel, so that the buffers move each column only the rest of the way. Sharing saves charge only on a row where each column's polarity flips and neighbouring columns have opposite sense, as in dot inversion, or on the first row of a frame in column inversion. Two equal groups then meet at their mean, and the buffers supply only half the swing. On a row where no polarity flips, sharing takes each column to the mean and the buffers must drive it back, which costs charge. SHARE is therefore a field loaded with every row: set it only on the rows where the polarity flips.

The control register humlad_ctrl runs the share break-before-make. On a load with SHARE set it parts the channel from the string by turning off both gates of the tree's last level (ENLOW and ENHIGH), closes the share switch a clock later for N_SHARE clocks, and connects the new code a clock after the switch opens. The channel therefore connects N_SHARE + 2 clocks after the load edge, and the row's settling time counts from that edge. With SHARE clear in the load, SEL, FAST and the enable of the code's half change on the load edge, as they do without sharing.

| Field | Port | Bits | Function |
|---|---|---|---|
| code | code[5:0] | 6 | tap code of the next row, 0 selects T0 (the highest level) |
| FAST | fast_in | 1 | 1 selects the fast range, 0 the low-power range, taken on the load edge |
| SHARE | share_in | 1 | 1 shares the column's charge on CSH before the row |
| N_SHARE | n_share_in[5:0] | 6 | share time in clocks, 0 to 63 (0 parts the channel for two clocks without closing the switch) |

The fields are taken on a rising clk edge with load high. N_SHARE is ignored when SHARE is clear. The enables are never high together, and neither is high while SHARE is high. A low rst_n acts at once, also in the middle of a sequence, and sets sel = 63 with ENHIGH high, ENLOW low, SHARE low and FAST high, so that the channel is connected to T63 and sharing is off. A load during a sequence starts it again with the new fields while the channel stays parted, and a load with SHARE clear connects its code on its own edge unless the SHARE output is high, in which case the channel connects a clock later.

The timing diagram and the table give the outputs just after each rising clk edge for a row that moves from code 20 to code 45 with N_SHARE = 3.

```
clk edge          0       1       2       3       4       5             
clk         --|___|---|___|---|___|---|___|---|___|---|___|---|___|---|_
load        ___|------|_________________________________________________
SHARE       _______________|-----------------------|____________________
ENLOW       -------|____________________________________________________
ENHIGH      _______________________________________________|------------
SEL         20                                             45
```

| Clock edge | load | SHARE output | ENLOW / ENHIGH | SEL |
|---|---|---|---|---|
| before 0 | 0 | 0 | 1 / 0 | 20 |
| 0 | 1 (code 45, SHARE 1, N_SHARE 3) | 0 | 0 / 0 | 20 |
| 1 | 0 | 1 | 0 / 0 | 20 |
| 2 | 0 | 1 | 0 / 0 | 20 |
| 3 | 0 | 1 | 0 / 0 | 20 |
| 4 | 0 | 0 | 0 / 0 | 20 |
| 5 | 0 | 0 | 0 / 1 | 45 |

The share time comes out of the row, as the settling budget of section 3.2 of "Two-Stage Driving Circuit for One-Chip TFT-LCD Driver IC" (equation 1) sets it: the buffers have the row less the share time. Choose N_SHARE from the column line's equalisation time. Through its share switch (479 Ohm at tt, 839 Ohm at ss_hot) each 15 kOhm, 20 pF column's slowest mode has a time constant of about 130 ns at tt and 150 ns at ss_hot, so 800 ns (N_SHARE = 8 at a 10 MHz clock) is about six time constants, and the far ends meet within a few mV. The part and the gaps add two clocks, so a shared row gives 1.0 us of its time to the share sequence.

The share bench runs the worst load split in two groups of opposite sense: the drawn channel with 65 lumped columns (group A) and 66 lumped columns (group B) on the mirror code 63 - code, each column with its own share switch on CSH (2 pF of wire), all from one power-up through six rows in the fast range and then six in the low-power range. Each shared row uses N_SHARE = 8 at a 100 ns clock. The plot shows both groups at tt: a row that shares with no flip, the full-swing flip without a share, the step from 0 to T37 with a share, the full-swing flip back with a share, and the step from 63 to T26 with a share, with group B on the mirror codes.

![Both column groups and CSH through the share bench at tt](datasheet_share.png)

| Parameter | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Settling to 0.2 % with a share, fast range, worse of both steps (share_settle) | 20 us | 3.54 | 4.31 | 3.55 | 2.97 | extracted + schematic |
| Settling to 0.2 % with a share, low-power range (share_settle_lp) | 45 us | 7.01 | 9.13 | 6.57 | 5.49 | extracted + schematic |
| Supply charge of a full-swing flip, without a share, fast range | | 4.471 nC | 4.324 nC | 4.472 nC | 4.446 nC | extracted + schematic |
| The same with a share, fast range | | 1.881 nC | 1.877 nC | 1.900 nC | 1.885 nC | extracted + schematic |
| Saving, fast range | 40 % at least | 57.9 | 56.6 | 57.5 | 57.6 | extracted + schematic |
| Supply charge of a full-swing flip, without / with a share, low-power range | | 5.981 / 2.216 nC | 5.670 / 2.189 nC | 6.056 / 2.281 nC | 5.972 / 2.234 nC | extracted + schematic |
| Saving, low-power range | 40 % at least | 63.0 | 61.4 | 62.3 | 62.6 | extracted + schematic |
| Cost of a share on a row with no flip (share_cost), fast range | | 1.807 nC | 1.812 nC | 1.829 nC | 1.803 nC | extracted + schematic |
| Column level error at the end of every row of both patterns, both ranges (share_level) | 20 mV | 0.41 | 0.47 | 0.41 | 0.31 | extracted + schematic |

A share on a row where no polarity flips costs about 1.8 nC, 40 % of what a flip without a share draws, or 82 uA at 22 us rows: set SHARE only on the rows where the polarity flips.

share_settle is the settle bench's figure with the share phase counted in: from the clk edge that starts the row to the last exit from 0.2 % of the step at the far end of the drawn column, the worse of the specification's two steps. share_saving is the supply charge that VDD gives above its quiescent current over a row of dot inversion at full swing with a share (group A from code 0 to 63, group B from 63 to 0), against a row of the same pattern without one (group A from 63 to 0, group B from 0 to 63). The two groups have 66 columns each, so the two rows of the pattern draw the same charge: 4.4703 and 4.4705 nC without a share at tt in the fast range in a run of both. share_cost is the charge of a row on which no polarity flips (group A stays on code 63, group B on 0) with a share; the same row without a share moves no column and draws nothing above the quiescent current. share_level is the worst column level at the end of every row of both patterns. At the end of each share phase both groups' far ends lie within 8.1 mV of the groups' mean and CSH within 1.9 mV of it, at every corner.

## Static accuracy

The tap error is the largest difference between any of the 64 taps and its design voltage, untrimmed, over 20 fixed-seed mismatch samples at each corner. The references are ideal, so the error comes from the buffers' offsets and finite gain, the dividers and the string.

![Largest tap error of each mismatch sample](datasheet_tap_error.png)

## Stability

Each buffer's loop is opened at its inverting input while the other twelve stay closed, with 1, 12 or 132 columns on the buffer's own tap. The plot gives the smallest of the 13 margins in each run. The margin falls as the columns add capacitance to the tap. At 132 columns the second-stage buffer on T32 has the smallest margin at every corner and in both ranges.

![Smallest phase margin against the columns on a tap](datasheet_phase_margin.png)

## Supply current by block

The block currents come from the model bench's former buffer deck in the CI run of commit b72f6af, at tt (the deck gave way to the model's new block decks, and the circuit has not changed since), where the bias and one buffer of each type have supplies of their own. Each block is loaded there by its string resistance at its design voltage and not by the rest of the macro, so the sum of the blocks lies 3 to 4 % above the macro's own quiescent current. The string current follows from the measured unit resistance (62.0 Ohm).

| Block | Count | Fast range, each | Low-power range, each |
|---|---|---|---|
| Bias core and its six NMOS-side legs | 1 | 20.7 uA | 11.5 uA |
| NMOS-input buffer, without its IB | 6 | 62.4 uA | 30.9 uA |
| PMOS-input buffer, with its IB leg | 7 | 55.8 uA | 26.1 uA |
| String, 2.4 V across 192 units | 1 | 202 uA | 202 uA |
| Whole macro, measured (iq bench) | | 952 uA | 565 uA |

These currents hold with the nominal references. Other references draw more, because the middle buffers then source or sink the difference between the currents of the string segments on their two sides.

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

For system simulation you can use model/humlad_model.sv, a real-number SystemVerilog model of the macro. It takes sel and fast and gives the column's far end (col) and the selected tap's design voltage (tap). Every tap follows from VIN0 to VIN7 by the string's unit counts and the dividers' ideal ratios. Set its parameters to the corner you need from the table below, for instance with a defparam module as bench/model.py writes one.

The model follows the slew-then-exponential settling of section 4.3 of "Two-Stage Driving Circuit for One-Chip TFT-LCD Driver IC" (equations 3 to 13), completed for this circuit, and solves it every STEP_NS (10 ns):

    column:       N C_col dv_col/dt = (v_tap - v_col) / ((R_on(v) + R_line / 3) / N)
    string:       the 13 drive points and the selected tap as one chain of R_UNIT units
    drive point:  v_d = u_d - x(i_d),   x(i) = sgn(i) V1 [((|i| + IQ) / 1 mA)^BETA - (IQ / 1 mA)^BETA]
    first stage:  dw_d/dt = min(2 pi FU (r_d - v_d), SR),   u_d = w_d through the second pole p2 = 2 pi FU / tan(90 deg - PM)
    references:   r_d = VINk, or the divider's ratio of the two first-stage drive points around it

Each drive point is its buffer's closed loop in place: its first stage integrates the error at the loop's unity-gain frequency and slews at SR, and its class-AB output stage drops x(i) at the current it gives into the string and the column. The row's current, each drive point's dip, its recovery and overshoot, and the second-stage drive points that follow their dividers all come out of the same equations. R_on(v) is the channel's on-resistance at the tap's voltage, interpolated between nine block figures from 0.3 V to 2.7 V. The model stops updating once every error is below 1 uV, and is exact at rest at any step.

For shared rows you connect the model's share input to humlad_ctrl's share and its connected input to enable_low | enable_high. While connected is low the columns' branch to the tap is open, and while share is high every column moves toward the charge-weighted mean of all columns on the share line. The share line's own capacitance is neglected. Each column is then a line held at that mean through the share switch, and its far end follows the line's slowest mode:

    share:        v_mean = (N_own v_own + N_other v_other) / N,   cot(theta) = (R_SHARE / R_line) theta,   tau = R_line C_col / theta^2

When connected rises, the row settles from the shared level as an unshared row does. To load the string with a second group of columns on another code, as the share bench does, you set NCOL_OTHER to that group's size and drive sel_other with its code. The group follows the same parting, share and connection as the drawn column. With NCOL_OTHER = 0 (the default) sel_other is ignored. R_SHARE is the share switch's on-resistance at 1.5 V, where two groups on mirror codes meet (479 Ohm at tt).

The model bench measures the parameters at each corner from block decks: the string's unit, the channel's on-resistance against voltage, the share switch's on-resistance, the switching delay, each buffer type's loop gain unloaded (FU and PM) and its slew on a 1.5 V step (SR), and its output's dip 0.3 us after held steps of 20 currents from 20 uA to 16 mA each way, from which the model's own step response gives x(i) and the fit gives V1, BETA and IQ. These are the values of the CI run above.

| Parameter | Meaning | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| R_UNIT | string unit | 62.0 Ohm | 82.7 Ohm | 59.9 Ohm | 46.1 Ohm |
| R_ON_03 | channel through six levels at 0.3 V (nine points from 0.3 to 2.7 V) | 1.85 kOhm | 2.62 kOhm | 1.76 kOhm | 1.39 kOhm |
| R_ON_15 | channel through six levels at 1.5 V (nine points from 0.3 to 2.7 V) | 2.87 kOhm | 5.03 kOhm | 3.54 kOhm | 1.84 kOhm |
| R_ON_21 | channel through six levels at 2.1 V (nine points from 0.3 to 2.7 V) | 3.19 kOhm | 4.92 kOhm | 4.16 kOhm | 1.86 kOhm |
| R_ON_27 | channel through six levels at 2.7 V (nine points from 0.3 to 2.7 V) | 2.65 kOhm | 3.35 kOhm | 2.79 kOhm | 2.19 kOhm |
| T_DELAY | level shifter and mux delay | 5.1 ns | 7.3 ns | 6.2 ns | 3.5 ns |
| R_SHARE | share switch at 1.5 V | 479 Ohm | 838 Ohm | 591 Ohm | 307 Ohm |
| FU_N_FAST, FU_P_FAST | unity-gain frequency, NMOS- / PMOS-input, fast range | 164 / 162 kHz | 123 / 122 kHz | 155 / 157 kHz | 215 / 211 kHz |
| PM_N_FAST, PM_P_FAST | phase margin unloaded | 85.3 / 83.4 deg | 85.8 / 84.2 deg | 85.8 / 84.0 deg | 84.8 / 82.3 deg |
| SR_N_FAST, SR_P_FAST | slew rate | 0.47 / 0.44 V/us | 0.39 / 0.37 V/us | 0.42 / 0.40 V/us | 0.57 / 0.52 V/us |
| V1_N_FAST, V1_P_FAST | output stage's drop at 1 mA | 236 / 243 mV | 261 / 273 mV | 214 / 223 mV | 220 / 231 mV |
| BETA_N_FAST, BETA_P_FAST | its exponent | 0.388 / 0.382 | 0.394 / 0.382 | 0.394 / 0.382 | 0.388 / 0.376 |
| IQ_N_FAST, IQ_P_FAST | its quiescent current | 31.6 / 25.1 uA | 22.4 / 18.8 uA | 28.2 / 23.7 uA | 44.7 / 37.6 uA |
| FU_N_LP, FU_P_LP | unity-gain frequency, NMOS- / PMOS-input, low-power range | 103 / 105 kHz | 78 / 79 kHz | 97 / 103 kHz | 134 / 138 kHz |
| PM_N_LP, PM_P_LP | phase margin unloaded | 85.5 / 83.3 deg | 85.9 / 84.1 deg | 85.9 / 83.8 deg | 85.0 / 82.1 deg |
| SR_N_LP, SR_P_LP | slew rate | 0.22 / 0.20 V/us | 0.18 / 0.17 V/us | 0.19 / 0.18 V/us | 0.26 / 0.24 V/us |
| V1_N_LP, V1_P_LP | output stage's drop at 1 mA | 232 / 241 mV | 266 / 271 mV | 211 / 219 mV | 216 / 225 mV |
| BETA_N_LP, BETA_P_LP | its exponent | 0.388 / 0.376 | 0.382 / 0.376 | 0.394 / 0.382 | 0.382 / 0.370 |
| IQ_N_LP, IQ_P_LP | its quiescent current | 9.4 / 6.7 uA | 6.3 / 4.0 uA | 8.4 / 6.3 uA | 15.8 / 11.9 uA |

The model is held to the transistors at every corner in CI on five rows in each range (the settle bench's three, 37 to 63 and 63 to 32): within 1.5 % on the settle bench's steps (model_agree), and on the five rows within 7.2 % except the first-stage drive points in the fast range (26 to 0 and 37 to 63: +12 to +50 %, worst at ss_cold), and within 11 % except the drive points in the low-power range (37 to 63: -17 to -20 %, 26 to 0 up to -13 %, 63 to 32 -24.5 % at ss_hot). On the share bench's two steps in the fast range it is held to the same deck's transistors (model_share_agree): within 5.1 % on the shared step from 63 to T26 at every corner, and within 4.1 % on the shared step from 0 to T37 at ss_cold but +46 to +65 % on it at the other three corners (see Known limitations).

## Known limitations

- The model misses the transistors at the drive-point codes and the taps next to them, where the 132 columns hang on one buffer through the channel alone: by up to +84 % in the fast range and +89 % in the low-power range over the every-code sweep, and by up to 50 % (fast) and 24.5 % (low-power) on the CI rows. It is slower than the transistors at most of these codes and faster at the end codes in the low-power range (-23 to -28 %). The transistors' class-AB gates are pushed apart by the output's swing and come back over microseconds, which the model's output stage does not remember. The every-code curve above and doc/codes.rst give these codes on transistors.
- At the mid-string taps the model lies within 10 % at 94 to 100 of 102 codes in each corner and range. Its settling time can still jump by several microseconds where the column's recovery just touches the 0.2 % band, as the transistors' can.
- After a share the column has only about 0.15 V left to move, but the band stays 0.2 % of the design step between the two codes (2.7 mV for 0 to T37). On the shared step from 0 to T37 the column then falls 2.6 to 2.8 mV below T37 after it connects, on transistors and in the model alike, and comes back over microseconds. In the model it leaves the band, in the transistors at most corners it just stays inside, so the model's figure is up to 65 % longer there (5.27 against 3.39 us at tt, 6.78 against 4.11 us at ss_hot). Take shared settling times from the share bench's table above, not from the model.
