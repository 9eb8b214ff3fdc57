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
without mismatch in both ranges, and the stability bench with 132 columns in
both ranges, against the specification's limits of 20 us, 15 mV and 45
degrees. Run them with::

    make crossings

Results
-------

These figures come from ``make crossings JOBS=7`` on 2026-12-23, with
humlad_buf_n and humlad_bias simulated from their extracted layouts and the
other cells from their schematics. The run ended SIGNOFF FAIL on the one
missing value below, and took 1256 s of ngspice time in all (459 s for the
longest run, the low-power stability run at ss_bcs). The taps bench was
changed after that run (its operating point no longer uses source stepping),
and its six crossing runs were repeated with ``signoff sim
signoff/humlad_crossings.toml taps``, which gave the same figures.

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
     - 2.13
     - 1.73
   * - startup, 1 ms ramp
     - 20 us
     - 0
     - 0
     - 0
   * - tap_error, fast range, no mismatch
     - 15 mV
     - 0.90
     - 1.62
     - 0.90
   * - tap_error, low-power range, no mismatch
     - 15 mV
     - 0.60
     - 1.04
     - 0.68
   * - phase_margin, fast range, 132 columns
     - 45 deg
     - 52.8
     - 52.1
     - 53.5
   * - phase_margin, low-power range, 132 columns
     - 45 deg
     - no value
     - 56.2
     - 57.1

Every figure that was measured meets its limit, and no block stopped working
at a crossing. The low-power stability run at ss_bcs gave no value because
ngspice stopped in the loop of T4. Newton, gmin stepping and source stepping
all failed there, and the power-up that follows stopped with "timestep too
small". The other 12 loops of that run gave 55.9 degrees worst (T32), which
was read from their loop files and is not a signoff figure. The same run on
the schematic, before the layouts, stopped in the loops of T1 and T32. Three
changes to the bench's power-up are recorded in the design failures. The run
stands in signoff/pending as ``humlad_crossings:spec:phase_margin``.
