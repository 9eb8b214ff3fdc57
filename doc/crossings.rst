Corner crossings
================

The four corners of the sign-off pair slow devices with weak passives and fast
devices with strong ones at the supply and temperature that stress them most.
The specification's ranges also allow the crossings below, which are run
outside CI with their own configuration, signoff/humlad_crossings.toml. Each
swaps one axis of a sign-off corner:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
     - VDDL
   * - ss_bcs
     - ss
     - 3.0 V
     - -20 C
     - bcs
     - 1.08 V
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 C
     - typical
     - 1.08 V
   * - ff_wcs
     - ff
     - 3.6 V
     - -20 C
     - wcs
     - 1.32 V

Each crossing runs the startup bench (1 us and 1 ms ramps), the taps bench
without mismatch in both ranges, the stability bench with 132 columns in both
ranges, and the settle bench in both ranges, against the specification's
limits of 20 us, 15 mV, 45 degrees and 20 us (fast) or 45 us (low power).
Fast-range settling is also held to the stretch limit of 15 us. Run them with::

    make crossings

Results
-------

These figures come from ``make crossings`` (``signoff run
signoff/humlad_crossings.toml --only spec -j 3``) on 2026-12-23, on commit
ee33a24 with the 62 Ohm string, the doubled channel gates and the fast range's
2.75 uA legs, and with humlad_buf_n, humlad_buf_p and humlad_bias simulated
from their extracted layouts and the other cells from their schematics. Every
row was met at every crossing, the stretch row included, and the run took
1,130 s of ngspice time in all. Every settle run started from a state that
moved by at most 0.31 uV before its first measured row, every stability run's
settled state by at most 3.2 uV over its last 10 us with every loop's
operating point within 0.0007 mV of it, and every taps run converged by Newton
from the bench's nodesets. signoff notes a transient fallback in the settle
and stability benches, and these checks show that each such state had
settled.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_bcs
     - ff_hot_low
     - ff_wcs
   * - startup, 1 us ramp
     - 20 us
     - 1.45
     - 2.12
     - 1.72
   * - startup, 1 ms ramp
     - 20 us
     - 0
     - 0
     - 0
   * - tap_error, fast range, no mismatch
     - 15 mV
     - 0.97
     - 1.78
     - 0.94
   * - tap_error, low-power range, no mismatch
     - 15 mV
     - 0.60
     - 1.04
     - 0.68
   * - phase_margin, fast range, 132 columns
     - 45 deg
     - 53.2
     - 53.1
     - 54.4
   * - phase_margin, low-power range, 132 columns
     - 45 deg
     - 58.7
     - 59.7
     - 60.0
   * - settle, fast range
     - 20 us (stretch 15 us)
     - 8.38
     - 12.65
     - 10.56
   * - settle, low-power range
     - 45 us
     - 11.28
     - 17.43
     - 14.47

The settle bench's operating point at ss_cold with a string of 62 Ohm units
once failed in the sign-off (see the design failures on the stretch row). With
the checked power-up it converges there and at every crossing, and ff_hot_low,
with typical passives at 85 C, settles slowest of the three.

The low-power stability run at ss_bcs, which gave no value before, now takes
every loop's operating point from the run's settled state, as the stability
bench does at every corner since the sign-off's time was cut. All 13 loops
converged, 12 by Newton from that state and one through the power-up. Three
earlier changes to the bench's power-up, which did not mend that run, are
recorded in the design failures.
