## Charge sharing

Before a row is driven, the columns can share their charge on CSH, a line common to every channel, so that the buffers move each column only the rest of the way. The control register humlad_ctrl runs the share break-before-make. It parts the channel from the string by turning off both gates of the tree's last level (ENLOW and ENHIGH), closes the share switch (SHARE) a clock later for N_SHARE clocks, and connects the new code a clock after the switch opens. The channel therefore connects N_SHARE + 2 clocks after the load edge, and the row's settling time counts from that edge.

With SHARE low in the load, sel, FAST and the enable of the code's half change on the load edge, as they do in a register without sharing.

| Field | Port | Bits | Function |
|---|---|---|---|
| code | code[5:0] | 6 | tap code of the next row, 0 selects T0 (the highest level) |
| FAST | fast_in | 1 | 1 selects the fast range, 0 the low-power range, taken on the load edge |
| SHARE | share_in | 1 | 1 shares the column's charge on CSH before the row |
| N_SHARE | n_share_in[5:0] | 6 | share time in clocks, 0 to 63 (0 parts the channel for two clocks without closing the switch) |

The fields are taken on a rising clk edge with load high. N_SHARE is ignored when SHARE is low.

| humlad_ctrl output | Macro pin | Function |
|---|---|---|
| sel[4:0] | SEL0 to SEL4 | tap code within the selected half |
| enable_low | ENLOW | connects the low half of the tree (codes 0 to 31) |
| enable_high | ENHIGH | connects the high half of the tree (codes 32 to 63) |
| share | SHARE | closes the switch from COL to CSH |
| fast | FAST | range of the buffers' bias |

The enables are never high together, and neither is high while SHARE is high. The table gives the outputs just after each rising clk edge for a row that moves from code 20 to code 45 with N_SHARE = 3.

| Clock edge | load | SHARE output | ENLOW / ENHIGH | SEL |
|---|---|---|---|---|
| before 0 | 0 | 0 | 1 / 0 | 20 |
| 0 | 1 (code 45, SHARE 1, N_SHARE 3) | 0 | 0 / 0 | 20 |
| 1 | 0 | 1 | 0 / 0 | 20 |
| 2 | 0 | 1 | 0 / 0 | 20 |
| 3 | 0 | 1 | 0 / 0 | 20 |
| 4 | 0 | 0 | 0 / 0 | 20 |
| 5 | 0 | 0 | 0 / 1 | 45 |

A low rst_n acts at once, also in the middle of a sequence, and sets sel = 63 with ENHIGH high, ENLOW low, SHARE low and FAST high, so the channel is connected to T63 and sharing is off.

A load during a sequence starts it again with the new fields while the channel stays parted, and a load with SHARE low connects its code on its own edge unless the SHARE output is high, in which case the channel connects a clock later.
