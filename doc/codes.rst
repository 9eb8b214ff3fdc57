Every code on transistors and in the model
==========================================

This record steps the column to every code from 0.3 V (code 63) and from 2.7 V
(code 0), with 132 columns at worst load, in both ranges, at tt and ss_hot,
on transistors, and runs the same rows on the real-number model with its block
parameters at each corner. It is too long for CI. The model's own rows in CI
(model_agree_codes, model_agree_lp) run five rows of the same kind in each
range at every corner.

How it was made
---------------

``make codes`` runs the codes bench of signoff/humlad_codes.toml
(tools/codes_sweep.py) at tt and ss_hot, in both ranges, from both start codes
and in two halves of the code range: 16 runs of one ngspice thread each, 8 at
a time. Each run alternates between its start code and each code of its half,
so that every measured step starts from the column and the string settled at
the start code; the steps back to the start code are measured too, and stand
in the table's CSV but not below. Rows last 30 us in the fast range and 45 us
in the low-power range, and each is measured as the settle bench measures its
own: from the loading clock edge to the last time the far end of the drawn
column leaves a band of 0.2 % of the design step around its value at the
row's end. tools/codes_table.py then takes the model's block parameters at
each corner from the model bench's block decks on that corner's netlist, runs
the same sequences on the model in Icarus, and writes the table below
(doc/codes_table.rst, which it generates) and the datasheet's every-code
curve (doc/datasheet_codes.png, by tools/plot_codes.py).

- Transistor sweep: run on 2026-12-23 from the files of commit 674088d,
  whose circuit is that of commit aa597a2 and whose rows deck still drove the
  selects from the control register in d_cosim. The model bench's rows deck
  has since taken the code bits through the register's bridges without the
  register itself; in the CI run of commit e5c9461 its settle bench steps at
  tt (10.716 and 10.571 us) lie within 0.01 us of the sweep's (10.707 and
  10.567 us). The sweep took 295 CPU minutes (44 minutes on 8 cores), and
  every row settled to its design voltage.
- Model rows: ``make codes-model`` with the model of commit 674088d (the
  model's equations have not changed since), with block parameters from the
  model bench's block decks on each corner's netlist of the sweep. The model
  runs take about 8 minutes on 6 cores.

Both are schematic for humlad_ladder, humlad_divider, humlad_mux2 and
humlad_lvlshift, and extracted for humlad_buf_n, humlad_buf_p and humlad_bias.
Waveforms are not committed.

What it shows
-------------

On transistors:

- The slowest codes in the fast range are not the settle bench's T26 and T37
  but the taps next to the second-stage drive point T59, stepped from 0.3 V:
  code 58 takes 12.76 us at tt and 16.77 us at ss_hot, against 10.70 and
  14.21 us at T26. They are within the specification's 20 us, which the
  specification states at its two steps, but above its stretch's 15 us at
  ss_hot (design review R24).
- In the low-power range the slowest are codes 31 to 33 around the middle
  divider's drive point T32, from 0.3 V: 16.90 us at tt and 22.41 us at
  ss_hot, against the limit of 45 us.
- The drive-point codes take 4.4 to 12.2 us in the fast range at tt (5.7 to
  15.9 us at ss_hot): the end codes and first-stage drive points are the
  fastest, and a second-stage drive point next to a long string span the
  slowest.
- The column overshoots its final level by at most 92 mV (code 0 from 0.3 V,
  fast range, tt); in percent of the step the largest is 11 % on the short
  step to code 62. The second-stage drive points themselves swing by 50 to
  80 mV while they recover.

The model against it (steps from the start code, 126 in each range and corner):

.. list-table:: Model's error against the transistors
   :header-rows: 1

   * - corner, range
     - median error
     - steps beyond 10 %
     - of them, drive points
     - largest
   * - tt, fast
     - 1.5 %
     - 19
     - 11 of 24
     - +84 % (0 to 55)
   * - tt, low-power
     - 3.0 %
     - 18
     - 16 of 24
     - +85 % (0 to 62)
   * - ss_hot, fast
     - 1.8 %
     - 19
     - 12 of 24
     - +81 % (0 to 55)
   * - ss_hot, low-power
     - 4.0 %
     - 20
     - 16 of 24
     - +89 % (0 to 62)

The model holds the mid-string taps: 94 to 100 of the 102 in each corner and
range lie within 10 %, and 76 to 93 within 5 %. It misses at the drive-point codes and at the
taps next to them (codes 13, 15, 19, 21, 30, 31, 33, 34, 42 and 56), where the
132 columns hang on a buffer through the channel alone. There the transistors
draw tens of milliamperes for a few hundred nanoseconds, and the buffer's
class-AB gates are pushed apart by the output's swing through the Miller
capacitors and come back over microseconds (a block run of humlad_buf_p
driving the column from 2.7 V to T55: gn falls from 1.43 to 1.10 V and gp
rises from 1.66 to 2.08 V over the 3 us after the row starts). The model's
output stage has no memory: its drop follows the current at each instant, as
measured under a held step of current. In the fast range this makes the model
slower than the transistors at most drive points (up to +84 %); in the
low-power range it is faster at the end codes (-23 to -28 %) and slower at
the lower drive points (+57 to +89 %). A large error here is also in part the
settling time's own step: a recovery that crosses the 0.2 % band once more or
once less moves the time by several microseconds. In the first attempt, at
code 48 from 0.3 V, the two columns lay within 0.1 % of the step of each
other and the times differed by 28 %. The attempts are in the design failures (Model at every code).

Table
-----

.. include:: codes_table.rst
