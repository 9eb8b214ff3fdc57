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

These figures come from ``make crossings JOBS=8`` on 2026-12-23, on commit
{commit} with humlad_buf_n, humlad_buf_p and humlad_bias simulated from their
extracted layouts and the other cells from their schematics. Every row was met
at every crossing, and the run took 386 s of ngspice time in all, with 65 s of
wall time on 8 cores.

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
     - 52.2
     - 51.6
     - 52.9
   * - phase_margin, low-power range, 132 columns
     - 45 deg
     - 55.5
     - 55.9
     - 56.6

The low-power stability run at ss_bcs, which gave no value before, now takes
every loop's operating point from the run's settled state, as the stability
bench does at every corner since the sign-off's time was cut. All 13 loops
converged, 12 by Newton from that state and one through the power-up. Three
earlier changes to the bench's power-up, which did not mend that run, are
recorded in the design failures.
