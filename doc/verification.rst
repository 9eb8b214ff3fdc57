Verification
============

Humlad is signed off by ``signoff``, the sign-off command of the project's
flow, in two configurations. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Kind
     - What it judges
   * - signoff/humlad.toml
     - models
     - every row of the specification at the four corners, on the whole
       macro with humlad_buf_n, humlad_buf_p and humlad_bias from their
       extracted layouts and the other cells from their schematics, the
       project's own rows of the model and of charge sharing, the logic
       bench, the flow of humlad_ctrl and four planted faults
   * - signoff/humlad_drawn.toml
     - analog
     - DRC, LVS and extraction of the three drawn cells, one follower row
       for each buffer type with its bias alone, and the layout fault

The limits of the specification are in signoff/humlad.limits.toml, a locked
copy that humlad.toml includes. The crossings of the specification's ranges
run outside CI (doc/crossings.rst).

Operating points
----------------

Newton's method does not converge for the whole macro at the slow corners, and
ngspice's own fallback, a transient of 10 us, ends before the low-power range
has settled. Every bench that needs an operating point therefore falls back to
a longer power-up and checks that the state it measures has stopped moving.
signoff notes each run whose operating point came from such a transient
("converged only by ngspice's transient fallback"), and in this project that
note always means one of the checked power-ups below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Operating point
     - Check
   * - taps
     - Newton from nodesets at the settled state of the macro at ss_cold in
       its range (bench/taps_nodesets.spice, written by ``make
       taps-nodesets``), at reltol = 1e-6, else gmin stepping, else a
       power-up of 60 us with the sources ramped over 10 us, then 11 us of
       transient
     - every tap moves by at most 10 uV over the last 10 us
   * - stability
     - one power-up of 60 us a run, ramped over 10 us, and 11 us of
       transient. The deck is then loaded again with every node's settled
       voltage as a nodeset, and each of the 13 loops finds its operating
       point by Newton from there, or else through the power-up
     - the settled state moves by at most 10 uV over its last 10 us, every
       loop's drive points lie within 0.1 mV of it, and the column lies within
       10 mV of the probed tap
   * - settle, iq
     - Newton, gmin and source stepping, else a power-up of 60 us from where
       source stepping stopped
     - settle: the column, T26 and T37 move by at most a tenth of the first
       measured row's 0.2 % band (265 uV) over the 10 us before that row.
       iq has no check of its own: it runs at tt only, where gmin stepping
       converges and the power-up has not been needed
   * - share deck (in the model bench)
     - as the settle bench: Newton, gmin and source stepping, else a
       power-up of 60 us
     - both groups' far ends move by at most a tenth of the first measured
       row's 0.2 % band (265 uV) over the 10 us before the first row of each
       range
   * - follower
     - one power-up of 60 us ramped over 10 us and 20 us of transient. The
       deck is then loaded again with every node's settled voltage as a
       nodeset, and the AC run's operating point comes from Newton from
       there, at abstol = 10 pA, or else through the power-up
     - the tap moves by at most 10 uV over the last 10 us, and the AC
       operating point lies within 0.1 mV of the settled tap

A power-up of the settle bench is not ramped, because with the register's
bridges a power-up from 0 V stops with "timestep too small". The design
failures keep the variants that did not work.

The taps bench's nodesets belong to the circuit they were written from. After
a change to a cell, run ``make taps-nodesets`` and commit the new
bench/taps_nodesets.spice. Stale nodesets still give the right taps, because
Newton converges only to a solution and a failed Newton falls back to the
checked power-up, but the bench then takes about three times as long and
signoff notes the transient fallback.

Planted faults
--------------

Each fault is a patch under tests/faults/ that signoff applies to a copy of
the project before it builds that copy and runs the row named beside it. A
fault counts as caught when that row fails on the copy and passes without it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - no_startup_kick
     - the bias start-up kick devices left out of the schematic and the layout
     - startup, 60 to 254 us at every corner and ramp
   * - ctrl_range_without_load
     - humlad_ctrl copies fast_in at every clock edge, load or not
     - logic_bench, 95,121 failures
   * - share_overlap
     - humlad_ctrl leaves the enables alone on a load with share_in, so a
       connected channel stays on its old code through the share pulse (no
       break-before-make)
     - logic_bench, 5,844 failures
   * - miller_cap_4x
     - both Miller capacitors of humlad_buf_p 110 um square instead of 55 um,
       in its schematic and its layout script
     - model_unity_gain of the loop bench, at ss_hot, where the PMOS-input buffer's unity-gain
       frequency falls to about a quarter (31 kHz at ss_hot, 42 kHz at tt). The model follows
       the slower transistors (2.7 % at tt and 2.3 % at ss_hot on the settle
       bench's steps, in runs of the model bench on a patched copy), so
       model_agree no longer catches this fault.
   * - crossed_input_pair
     - the gates of the upper row of the input cross-quad of humlad_buf_n
       crossed in the layout
     - LVS of humlad_buf_n (signoff/humlad_drawn.toml)

CI run
------

The figures of the README and the datasheet come from ``.ci/run`` on a clean
clone of commit 357fad4 on 2026-12-24, with an empty HOME, on a machine with
8 cores. signoff/humlad.toml ended SIGNOFF OPEN: every row of the
specification was met, and the three rows that failed, the project's own
model_agree_codes, model_agree_lp and model_share_agree, are listed in
signoff/pending. signoff/humlad_drawn.toml ended SIGNOFF PASS, and all five
planted faults were caught (miller_cap_4x by model_unity_gain of the loop
bench, 31.25 kHz at ss_hot; share_overlap by logic_bench, 5,844 failures).
Every row of the specification came out with the figures that the README
gave for the CI run of commit e5c9461, before charge sharing was added, to
the digits given there (values.csv of that run was not kept, so no finer
comparison was made).

The run took 124.4 CPU minutes in all, the total that ``.ci/run`` prints last,
over the project's budget of 100 CPU minutes, and the share deck alone took
299 to 332 s a corner (1,254 s, 20.9 minutes, in all) against the 10 minutes
that the plan gives charge sharing. The design failures record the three
attempts that brought it down from an estimated hour (Share bench on the
co-simulated register). The rest of the growth since the run of commit e5c9461
(78.2 CPU minutes) is the larger macro: the taps bench took 194 to 217 s a
corner against 104 to 111 s, and the settle bench 317 to 345 s against 207
to 342 s. The planted Miller fault, which ran the whole model bench at ss_hot
(322 s), now runs the loop bench's one deck (9 s). An earlier CI run of commit
9fb7617 took 172.3 CPU minutes, because the stability bench's share switches
were half on at the upper codes (design failures, Stability bench with the
share switches).

The table gives the ngspice time of each bench at each corner, summed over its
runs. Each ngspice run has one thread, so its time is CPU time. The model
bench's time is that of its command, which runs its decks one after another,
the share deck among them.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - taps (40 runs a corner)
     - 203 s
     - 194 s
     - 217 s
     - 206 s
   * - settle (2 runs)
     - 317 s
     - 317 s
     - 332 s
     - 345 s
   * - stability (6 runs)
     - 236 s
     - 274 s
     - 311 s
     - 229 s
   * - model (1 command)
     - 756 s
     - 720 s
     - 1,085 s
     - 827 s
   * - of which the share deck
     - 318 s
     - 305 s
     - 299 s
     - 332 s
   * - startup (2 runs)
     - 69 s
     - 63 s
     - 70 s
     - 69 s
   * - loop (1 command, ss_hot only)
     - 
     - 9 s
     - 
     - 
   * - iq (2 runs, tt only)
     - 44 s
     - 
     - 
     - 
   * - logic (1 command, no corner)
     - 35 s
     - 
     - 
     - 
   * - flow (1 command, no corner)
     - 76 s
     - 
     - 
     - 
   * - follower (4 runs, humlad_drawn)
     - 26 s
     - 39 s
     - 33 s
     - 25 s

The benches came to 7,005 s in signoff/humlad.toml and 123 s in
signoff/humlad_drawn.toml. The rest of the 124.4 minutes went to the five
faults (103 s), the build, the layouts and their checks, the unit tests and
the plots. Spread over 2 cores, the same 124.4 CPU minutes would need about 62
of CI's 120 minutes, an estimate that this run did not measure.

The times in this table are the wall times of single-threaded runs, taken
from their files, with CI's 8 jobs on the 8 cores and nothing else running.
The share deck's times come from the model bench's own count of its child's
CPU time.

Taps and follower benches
-------------------------

The taps bench finds its operating point by Newton from the macro's settled
state, which bench/taps_nodesets.spice gives as nodesets, at reltol = 1e-6.
The follower bench powers up once and loads its deck again with the settled
state as nodesets, as the stability bench does, at abstol = 10 pA. Both were
measured on commit b417f32, before the string and the bias changed, by
``signoff sim signoff/humlad.toml taps -j 3`` and ``signoff sim
signoff/humlad_drawn.toml follower -j 2``, with the values compared by
``python3 tools/compare_values.py``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Largest change of its rows
   * - taps (160 runs)
     - 1,609 s
     - 433 s and 388 s in two runs
     - tap_error -0.0002 mV (ss_hot, low-power range, sample 17)
   * - follower (16 runs)
     - 239 s
     - 66 s
     - follower_p_phase_margin +0.001 deg, follower_phase_margin none

Every taps operating point converged by Newton, and the largest drift over
the last 10 us fell from 3.6 uV to 0.56 uV. In the CI run above, on the
62 Ohm string with nodesets written again by ``make taps-nodesets``, the taps
bench took 653 s of wall time on the shared machine against 1,296 s in the CI
run of commit 008bd5c, and 440 s in a run of ``signoff sim
signoff/humlad.toml taps -j 5`` on commit ee33a24, which has the same circuits
and benches, with less beside it. Every operating point came from Newton, with
0.30 uV of drift at most.

Cutting the sign-off's time
---------------------------

Before the cut, CI took 136 to 188 minutes of CPU time, and the stability bench
alone 61 of them, because each of its 13 AC runs found its own operating
point, at the slow corners through a power-up. The cut changed the benches,
not the circuit:

- The stability bench powers up once a run, takes the settled state after
  11 us more, loads its deck again with that state as nodesets, and finds
  each loop's operating point by Newton from there.
- The taps bench's transient after the operating point is 11 us instead of
  50 us, just longer than its 10 us drift window.
- The model bench's switching-delay deck runs 300 ns around its select edge
  instead of 2 us, and its transistor settle ends each compared row after
  30 us instead of 40 us, with the first row kept at 40 us for its drift
  figure.

The cut was measured with ``signoff run signoff/humlad.toml --only spec`` on
this machine, before on commit 334e92e (at 6 jobs, with other work running
beside it) and after on commit 8aeabb2 (at 8 jobs), both with humlad_buf_p
still simulated from its schematic. The ngspice time of each bench, summed
over its runs, fell from 8,822 s to 4,664 s, and the whole command's CPU time
from 144 to 76 minutes. The settle and taps benches took about as long as
before, because their operating points did not change in kind, and the run
after the cut had two more jobs at a time on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - All corners
   * - stability (6 runs a corner)
     - 436 / 182 s
     - 1,334 / 194 s
     - 2,454 / 228 s
     - 535 / 210 s
     - 4,759 / 814 s
   * - taps (40 runs)
     - 209 / 240 s
     - 489 / 628 s
     - 857 / 914 s
     - 260 / 237 s
     - 1,815 / 2,019 s
   * - settle (2 runs)
     - 162 / 202 s
     - 273 / 263 s
     - 339 / 316 s
     - 179 / 213 s
     - 953 / 994 s
   * - model (1 command)
     - 188 / 112 s
     - 275 / 142 s
     - 311 / 161 s
     - 186 / 117 s
     - 960 / 532 s
   * - startup (2 runs)
     - 50 / 58 s
     - 50 / 52 s
     - 64 / 58 s
     - 65 / 50 s
     - 229 / 218 s
   * - iq, logic and flow
     - 106 / 87 s
     -
     -
     -
     - 106 / 87 s

Both runs' values.csv were compared row by row with ``python3
tools/compare_values.py`` (225 values each). The table gives the largest
change of each row that moved; every other row, including function, settle_fast,
settle_lp, iq_fast, iq_lp, startup and the logic and flow rows, came out
identical.

.. list-table::
   :header-rows: 1

   * - Row
     - Largest change
     - Where
     - Before
     - After
   * - tap_error
     - -0.0004 mV
     - ss_hot, low-power range, sample 3
     - 4.1727 mV
     - 4.1723 mV
   * - phase_margin
     - -0.008 deg
     - ss_cold, low-power range, 132 columns
     - 57.058 deg
     - 57.050 deg
   * - model_agree
     - -0.18 points
     - ss_hot
     - 6.402 %
     - 6.223 %

The tap error moved because the taps are read 39 us earlier, and the phase
margin because each loop's operating point now comes from Newton rather
than from a power-up of its own. model_agree moved because the model bench's
transistor rows end 10 us earlier: its settling time at ss_hot came out
0.027 us longer (16.315 against 16.287 us), while the settle bench's own
figure stayed at 16.287 us.
