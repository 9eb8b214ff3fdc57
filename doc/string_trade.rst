String current and settling
===========================

The row's settling at the worst load is set by two things. The first is the
column charge drawn through the tap's Thevenin resistance and the channel. The
second is the recovery of the two drive points after the row's current has
pulled them away from their design voltages. At ss_hot the rsil units are
34 % above typical, so the string dominates there. A string of lower
resistance shortens the first part, and more current in the buffers shortens
the second. The string's current flows in both ranges, while the buffers'
extra current is spent only in the fast range.

The macro uses these sizes:

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Effect
   * - String unit
     - rsil 2 um by 16.59 um, 62.0 Ohm at typ
     - 202 uA of string current, 372 Ohm behind T26 and 338 Ohm behind T37
   * - Channel gates
     - PMOS 16 um and NMOS 5 um, two fingers each, l = 0.45 um
     - 2.87 kOhm through six levels at T26 at tt, against 5.75 kOhm before
   * - Fast-range master
     - MMASTER_HALF of 1.2 units
     - 2.75 uA a bias leg in the fast range, 10 % above 2.5 uA. The
       low-power range is unchanged

With them the worst-tap time constant is (372 Ohm + (2.87 kOhm + 5 kOhm) /
132) x 2.64 nF = 1.14 us at tt, and about 1.5 us at ss_hot.

Choice
------

The aim was fast-range settling of at most 14.5 us at ss_hot and a low-power
current of at most 0.58 mA at tt, both 3 % inside their limits. The string
alone reaches 14.5 us only near 57 Ohm units, where the low-power current
passes 0.58 mA. The fast range's current shortens the recovery and costs only
the fast range's current, so the design takes both.

.. list-table::
   :header-rows: 1

   * - Unit
     - Fast-range legs
     - Settling at ss_hot
     - iq_fast at tt
     - iq_lp at tt
   * - 80 Ohm, gates of the first width
     - 2.5 uA
     - 16.29 us
     - 0.840 mA
     - 0.520 mA
   * - 62 Ohm
     - 2.5 uA
     - 14.76 us
     - 0.884 mA
     - 0.565 mA
   * - 60 Ohm
     - 2.5 uA
     - 14.62 us
     - 0.891 mA
     - 0.572 mA
   * - 58 Ohm
     - 2.5 uA
     - 14.47 us
     - 0.898 mA
     - 0.579 mA
   * - 62 Ohm
     - 2.75 uA
     - 14.22 us
     - 0.952 mA
     - 0.565 mA
   * - 60 Ohm
     - 2.75 uA
     - 14.08 us
     - 0.959 mA
     - 0.572 mA
   * - 60 Ohm
     - 2.875 uA
     - 13.83 us
     - not run
     - 0.572 mA

The first row is the CI run of commit 008bd5c. The others were run on copies
of the project at commit b417f32 with the doubled gates and only the unit and
MMASTER_HALF changed, by ``signoff sim signoff/humlad.toml settle --corner
ss_hot --at fast=1`` and ``signoff sim signoff/humlad.toml iq --corner tt``.

62 Ohm units with legs of 2.75 uA keep the larger of the smaller margins. The
settling lies 1.9 % under 14.5 us (5.2 % under 15 us), the low-power current
2.5 % under 0.58 mA (5.8 % under 0.6 mA) and the fast-range current 4.8 %
under 1.0 mA. 60 Ohm units leave the low-power current 1.4 % under 0.58 mA
and 58 Ohm units only 0.1 %. A higher fast-range current buys settling with
the fast range's current, which 2.875 uA legs would take to about 0.99 mA
(an estimate from the 68 uA that the step to 2.75 uA added, not a run).

Settling against string current
-------------------------------

The curve below holds the gates and the fast-range legs at the design's sizes
and changes only the string's unit. It was made by ``make string-sweep
JOBS=3`` on commit aa597a2 on 2026-12-23, on transistors with humlad_buf_n,
humlad_buf_p and humlad_bias from their extracted layouts. For each unit the
command copies the built project, changes the unit's length in the ladder's
netlist, and runs the settle bench in the fast range at tt and ss_hot and the
iq bench at tt.

.. list-table::
   :header-rows: 1

   * - Unit
     - String current
     - Settling at tt
     - Settling at ss_hot
     - iq_fast at tt
     - iq_lp at tt
   * - 54 Ohm
     - 231 uA
     - 10.27 us
     - 13.64 us
     - 0.982 mA
     - 0.595 mA
   * - 58 Ohm
     - 216 uA
     - 10.49 us
     - 13.93 us
     - 0.966 mA
     - 0.579 mA
   * - 62 Ohm
     - 202 uA
     - 10.70 us
     - 14.22 us
     - 0.952 mA
     - 0.565 mA
   * - 70 Ohm
     - 179 uA
     - 11.12 us
     - 14.79 us
     - 0.930 mA
     - 0.543 mA
   * - 80 Ohm
     - 156 uA
     - 11.60 us
     - 15.43 us
     - 0.908 mA
     - 0.520 mA

.. image:: datasheet_string.png

Each 10 uA of string current saves about 0.24 us at ss_hot and costs 10 uA in
both ranges. Of the 14.22 us at ss_hot, about 9.4 us are the row's own 6.2
time constants, and most of the rest is the drive points' recovery, which the
string does not shorten.

Rows before and after
---------------------

The rows of the specification were compared between commit b417f32 (80 Ohm
units, gates of the first width, 2.5 uA legs) and the CI run of commit
b72f6af. The before values come from ``signoff sim signoff/humlad.toml settle
stability model startup iq -j 3``, ``signoff sim signoff/humlad.toml taps -j
3`` and ``signoff sim signoff/humlad_drawn.toml follower -j 2`` on b417f32,
and the after values from that CI run's values.csv. ``python3
tools/compare_values.py`` compared the 235 values that both hold (every row
but the logic and flow rows, which did not change).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst before
     - Worst after
     - Largest change
   * - settle_fast (and the stretch row)
     - 16.27 us, ss_hot
     - 14.22 us, ss_hot
     - -2.05 us, ss_hot
   * - settle_lp
     - 21.20 us, ss_hot
     - 19.54 us, ss_hot
     - -1.66 us, ss_hot
   * - phase_margin, smallest
     - 51.49 deg, ff_cold, fast, 132 columns
     - 52.98 deg, ff_cold, fast, 132 columns
     - +3.48 deg, tt, low-power, 132 columns
   * - tap_error over 20 samples
     - 6.68 mV, ss_hot, fast, sample 9
     - 6.82 mV, ss_hot, fast, sample 9
     - +0.16 mV, ss_hot, fast, sample 10
   * - model_agree
     - 6.32 %, ss_hot
     - 5.57 %, ss_cold
     - -2.03 points, ss_hot
   * - iq_fast
     - 0.840 mA
     - 0.952 mA
     - +0.113 mA
   * - iq_lp
     - 0.520 mA
     - 0.565 mA
     - +0.045 mA
   * - follower_phase_margin, follower_p_phase_margin
     - 62.10 deg, T63, ff_cold, fast
     - 63.79 deg, T63, ff_cold, fast
     - +2.43 deg, T63, ff_cold, low-power
   * - function
     - 0.46 mV
     - 0.47 mV
     - -0.03 mV, ff_cold, low-power
   * - startup
     - 2.14 us
     - 2.14 us
     - -0.004 us, ss_cold

Every row kept its met status. The phase margin rose in both ranges, and by
most in the low-power range, where the buffers' currents did not change, so
the string's lower resistance at each drive point is the likely cause of most
of the rise. This was not run apart. The tap error moved by up to 0.16 mV with
the buffers' new operating points.
