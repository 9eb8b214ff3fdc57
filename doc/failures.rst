Design failures
===============

Each failure met while building Humlad is kept here with its cause and its fix.
Rows of the specification that are still missed carry one entry for every
attempt, with the run that measured it.

Operating point of the whole macro
----------------------------------

The operating point of the macro did not converge with ngspice's default
Sparse solver. Gmin and source stepping both failed, and the fallback
transient operating point took one to ten minutes or failed with "timestep too
small". The warnings pointed at singular matrices on the internal nodes of the
rsil and PSP devices.

Fix: every bench that needs an operating point uses the KLU solver, and a
shunt conductance of 1e-12 S on every node (``rshunt=1e12``), which moves no
node of the macro by a measurable amount. The operating point of the taps
bench now takes about 10 s. The low-power stability run at 12 columns had
found an operating point with a negative loop gain on the buffer of T49 before
the shunt was added. The stability post script stops on such a loop instead
of measuring it.

Bias start-up and core loop
---------------------------

The first bias core had 82 dB of loop gain and no compensation, so it
oscillated and fell back to zero current. A 20 um by 20 um NMOS gate
capacitor on the drive node gives the core loop a phase margin of about
82 degrees at every corner.

During a 1 us supply ramp the channel charge of the long start-up pull-up
dragged the kick node below VSS. A 0.2 pF MIM capacitor from VDD to the kick
node holds it up.

Bench loads and drivers
-----------------------

The select lines of the lumped tree of the other 131 columns were driven by
the bench's bridges with no source impedance. About 46 pF of gate load
switched in 2 ns stopped the settle bench with "timestep too small" at the
first code change. Each of these lines is now driven through 100 Ohm.

The iq bench failed its operating point while the register's outputs were
still unknown, because the bridges put the level shifters at mid-supply. The
bridges now drive an unknown output low (``out_undef``), and the iq bench runs
at the default relative tolerance. The settle bench keeps reltol=1e-4.

Tap error over mismatch
-----------------------

The specification's tap error of 15 mV over 20 mismatch samples is missed by
the first-cut buffers.

Attempt 1, the first-cut buffers: the worst tap error at tt was 18.9 mV in the
fast range and 144 mV in the low-power range (``signoff sim
signoff/humlad.toml taps --corner tt``, 20 samples in each range). The drive
points show buffer offsets of 5 to 19 mV, far above the planned 1.5 mV sigma.
In the worst low-power sample the PMOS-input buffer on T63, which sinks the
whole string current at 0.3 V, loses control and pulls the lower half of the
string up by up to 144 mV.

The offsets came from the low first-stage transconductance (9 uS): every
current mismatch feeding the first-stage outputs is divided by it. The largest
shares were the floating-pair sink and its reference, about 2.3 mV each, the
load mirror, 1.2 to 3.2 mV a device, and the pair itself, 1.0 mV. The
first-stage loads can't go further into strong inversion, because their drains
sit only 0.6 to 0.7 V from the rails, so their mismatch was cut with area. The
144 mV samples were not offsets. ngspice found no operating point in them and
fell back to a transient one that had not settled, with 2 to 7 mA of
shoot-through in several PMOS-input output stages.

Attempt 2: pairs of the same W/L at four times the area (NMOS 6.4/28, PMOS
8/10, two fingers), first-stage loads of 200 um2 (NMOS-input) and 576 um2
(PMOS-input), the floating-pair sinks and references of the NMOS-input buffer
at 48/16, the PMOS mirrors of the class-AB bias long and 1:1, and the PMOS
sources of the PMOS-input buffer at 48/8. The single-buffer sigma from
threshold mismatch fell to 1.37 mV. Worst tap error at tt 4.45 mV fast and
4.37 mV low power, ff_cold 4.41 and 4.40 mV, but ss_cold 30.6 mV in the fast
range, with 36 of 40 operating points from the transient fallback and two
low-power runs with no value (``signoff sim signoff/humlad.toml taps`` at
each corner, on a copy of the project).

Attempt 3: as attempt 2 with the PMOS sources of the PMOS-input buffer back
at 24/4. Worst tap error at tt 6.29 mV fast and 5.57 mV low power, every
operating point converged. At ss_cold 13.3 mV fast and 138 mV low power, with
30 of 40 operating points from the transient fallback (same runs). The
first-cut buffers fail the same ss_cold sample in the same way, and the
failure stays with the bias replaced by ideal currents and the level shifters
by ideal sources, so the PMOS-input buffer's operating point inside the macro
is the open problem. The row stays pending with these figures.

The CI run of 2026-12-22 on the attempt-3 buffers confirmed these figures at
every corner: the fast range is met everywhere (13.3 mV worst, at ss_cold),
and the low-power range is missed at ss_hot (41.8 mV) and ss_cold (138 mV).

Unsettled operating points at the slow corners
----------------------------------------------

The 138 mV and 41.8 mV misses above were not offsets. Where Newton, gmin
stepping and source stepping all fail, ngspice takes the operating point from
a transient of 10 us (``optran 1 1 1 100n 10u 0``) and keeps the state at its
end, whether or not the circuit has settled. In the low-power range at ss_cold
and ss_hot it had not: sample 3 at ss_cold left T63 at 0.381 V with 16 mA
through the supply, and every later figure of that run was taken from that
state without an error.

The failing sample was run again outside CI on a copy of its deck:

- A power-up with the supply and the references ramped over 10 us and ``uic``
  stopped with "timestep too small" at VIN0 after 1.5 us, so it gave no state.
- The transient operating point stretched to 400 us gave a worst tap error of
  4.34 mV, and a transient continued from the 10 us state reached the same
  taps within 1 uV after 35 us. The circuit settles to its design voltages,
  and the macro was not changed.
- Nodesets on every node of the buffers, the bias and the level shifters, taken
  from a settled run at ss_cold, let Newton converge directly in 2 s. The same
  nodesets failed at ss_hot and in the fast range at ss_cold, where the
  transient fallback then stopped on a singular matrix in a divider, so they
  were not used.

The stability bench needs an operating point for each of its 13 AC runs, and
the same fallback left one loop at ss_cold in the low-power range with a
negative loop gain. Stretching the fallback to 100 us (``optran 1 1 1 100n
100u 0``) did not mend it: with 132 columns at ss_cold the loops of T1 and T43
stopped with "timestep too small", because the transient starts from the state
that failed source stepping left behind, which held NaN at every node.
Nodesets on the buffers and the bias from a settled run made Newton converge
in 2 s for that loop, but no smaller set did, and a set taken at one corner
does not carry to the others.

Newton started from a settled state does not help either. After a transient
had settled the macro at ss_cold in the low-power range with 132 columns, the
operating point of the next AC run converged at once, but with T0 at 2.673 V
and T1 at 2.452 V, 27 mV from the settled 2.700 V and 2.425 V, and tighter
tolerances (reltol = 1e-6) gave the same state. A transient started from that
state returned to 2.700 V within 60 us, so it is not where the macro rests,
and an AC run from it would have been taken at the wrong point without any
error.

The stability bench was then given operating points from a power-up alone,
with Newton, gmin and source stepping turned off (``noopiter gminsteps=0
srcsteps=0``) and the sources ramped over 10 us, but the transient inside that
power-up can stop with "timestep too small", and which runs it stops in
depends on its step:

- 100 ns: the CI run stopped in the loop of T62 at tt in the fast range with
  132 columns. That operating point alone also failed with ramps of 5, 20 and
  30 us and with itl4 = 100, and passed with steps of 50 ns and 1 us.
- 1 us: ``signoff sim signoff/humlad.toml stability`` at each corner stopped
  in the low-power range at ss_cold with 12 and 132 columns.
- 500 ns: the CI run stopped in the low-power range at tt and ff_cold with 12
  and 132 columns, and passed the other 19 runs.

Fix: the taps bench runs 100 us of transient after the operating point and
reads the taps at its end. The stability bench stretches ngspice's transient
fallback into a power-up of 60 us with the sources ramped over 10 us
(``optran 0 0 0 100n 60u 10u``). Its first operating point is that power-up
alone, the macro is then settled for 20 us more, and each AC run, after the
reset that sets its loop, tries Newton, gmin and source stepping first and
falls back to the same power-up. Each AC run writes its operating point
(``keepopinfo``). The post scripts fail a run whose taps still move by more
than 10 uV over the last 10 us, or whose AC operating point lies more than
0.1 mV from the settled state at any drive point. With the new taps bench the
20 samples in the low-power range gave 2.46 to 5.57 mV at ss_cold and 2.57 to
5.62 mV at ss_hot, and 6.23 mV worst in the fast range at ss_cold
(``signoff sim signoff/humlad.toml taps --corner ss_cold --at fast=0``, and
the same at the other corner and range), where they gave 138, 41.8 and 13.3 mV
before. ``signoff sim signoff/humlad.toml stability`` at each corner gave a
phase margin in all 24 runs. The CI run of 2026-12-22 on this bench met
phase_margin at every corner (52.2 degrees worst, at ff_cold in the fast range
with 132 columns), with every AC operating point within 0.007 mV of the
settled state, and met tap_error in both ranges at every corner (6.40 mV worst,
at ss_hot in the fast range).

Layout of the buffer and the bias
---------------------------------

These were met while drawing humlad_buf_n and humlad_bias, and each was found
by the kit's DRC deck or by LVS in ``signoff run`` before the cell was used.

- The kit's MOS generator with ``conn_gates 1`` leaves its Metal2 gate strap
  0.105 to 0.15 um from the Metal2 of the source and drain stripes (M2.b).
  Fix: ``conn_gates 0``, with the gate contacts joined by a drawn Metal1 bar
  (buffer) or one wire for each finger (bias).
- The kit's PMOS generator draws Metal2 gate pads of 0.28 by 0.29 um at
  l = 0.5 um, under the Metal2 minimum area (M2.d, 87 places). Fix:
  ``viagate 0`` on XMPO, XMPS1, XMPS2 and XMPF, with the gates taken up on
  Metal1 to a larger Metal2 patch.
- The ``cap_cmim`` generator clamps w and l to 30 um, so the 55 um Miller
  capacitors came out 30 by 30 um. Fix: ``wmax 75 lmax 75`` in the call.
- A TopVia1 box of 0.6 um got no cut, because Magic needs 0.62 um for one cut
  and its border. Both Miller capacitors' top plates floated and LVS failed on
  gp and gn. Fix: a 1.0 um box.
- A gate contact on one side only (``botc 0``) put the guard ring too close to
  the gate (pSD.i1). Fix: ``set_y_to_guard 0.42``.
- The rppd generator leaves a 0.13 um poly gap before the last end contact.
  Fix: paint the gap in the generated cell before it is rotated.
- Magic writes no EXTBlock over rppd, and the first marker step looked for the
  body on GatPoly only, while Magic writes it on PolyRes, so LVS found no
  resistor. Its edges then sat 0.18 um from the holes of pSD beside the end
  segments (EXTB.c). Fix: layout/humlad_bias_extblock.py covers GatPoly and
  PolyRes under SalBlock, fills the pSD holes and reaches 0.1 um into the pSD.
- Every generated device carries its own thick-oxide shape, which left gaps
  and slivers between neighbours (TGO.e, 31 places, and TGO.f, 92). Fix: one
  thick-oxide area for each row.
- Metal3 tracks with a single via and the contacts of the 0.3 um start-up
  pull-up were under the minimum metal areas (M3.d, M1 and M2). Fix: longer
  tracks and Metal1 and Metal2 pads.
- A Magic script that stopped on an error left the previous GDS in place, so
  ``make layout`` went on with a stale cell. Fix: both layout rules delete the
  target before Magic runs.

Simulation time of the extracted cells
--------------------------------------

Magic extracts every gate finger as a transistor of its own, so the drawn
humlad_buf_n simulated as 232 transistors instead of 25, and the macro with its
six NMOS-input buffers as about 1,400 transistors instead of 150. The stability
bench at tt took 1830 s of CPU with those netlists, against 356 s on the
schematic (``signoff sim signoff/humlad.toml stability --corner tt``), which
would have taken CI well past its 30 minutes.

Fix: ``make pex`` takes Magic's netlist from ``signoff extract`` and
tools/merge_fingers.py merges the fingers that share gate, bulk, length and
both diffusion nets into one device of ng fingers, adding widths, junction
areas and perimeters (the kit's MOS takes given areas as totals), and drops the
dummies, whose four terminals are on one net. Every extracted capacitor is
kept. Both configurations simulate these netlists through their ``extracted``
key, and signoff's pex check matches them against the schematics. The same
stability run then took 383 s at tt.

Stability bench at the crossing of ss devices and bcs passives
--------------------------------------------------------------

At the crossing ss_bcs (ss, 3.0 V, -20 C, bcs passives) the low-power
stability run with 132 columns gave no value: in the loops of T1 and T32,
Newton, gmin stepping and source stepping failed, and the power-up that
follows stopped with "timestep too small" (``make crossings``, on the
schematic). Each attempt below was run on a copy of that run's deck:

- Attempt 1, a slower power-up (``optran 0 0 0 200n 100u 20u``): the loop of
  T8 stopped in the same way instead.
- Attempt 2, source stepping left out before the power-up (``optran 1 1 0``
  after each reset), because source stepping had left NaN at every node: the
  loop of T1 still stopped.
- Attempt 3, the power-up without the supply ramp: all 13 loops passed at the
  crossing (56.0 degrees, every operating point within 0.0024 mV of the
  settled state), but the same bench then stopped at ss_cold in the fast range
  with one column (``signoff sim signoff/humlad.toml stability --corner
  tt,ss_cold``), which the ramped power-up passes.

Two more variants were tried and dropped. Setting each loop by ``alter``
instead of ``alterparam`` and ``reset`` kept the circuit, but after a ramped
power-up every later operating point came out at zero supply, which the
operating-point check caught. One power-up for the whole run, with each loop
settled by a 20 us transient from the state before, passed at ss_cold but
stopped in the first loop at the crossing.

- Attempt 4, each loop's operating point by Newton from the run's own settled
  state, loaded as nodesets, as the stability bench now does at every corner
  (see the sign-off time above): all 13 loops converged at the crossing, 12 by
  Newton and T63 through the power-up, with 55.5 degrees worst, and the whole
  crossings run met every row (``make crossings``, with the extracted buffers
  and bias). The row left signoff/pending.

Sign-off time of the operating points
-------------------------------------

CI took 136 to 188 minutes of CPU time, and half of it was the stability bench, where
each of the 13 AC runs of a run found its own operating point, at the slow
corners through a power-up of 60 us. These were met while cutting that time:

- ngspice reads a nodeset only with the netlist. ``listing deck`` writes a
  netlist that ngspice can't read back (``.if`` lines in another form, long
  lines cut), a shell redirection in ``shell`` is taken by ngspice for its own
  output unless the whole command is quoted, and ``source`` of several files
  writes a joined copy into a folder under HOME that an empty HOME lacks. Fix:
  the stability bench writes the settled state with ``wrnodev``, turns it into
  nodesets with one quoted ``sed``, appends its own deck with one quoted
  ``cat``, and sources that file.
- Nodesets on the core alone, with the channels and columns left free because
  each loop selects another tap, made Newton fail in six loops at tt with 12
  columns and in several at ss_cold, and where it converged, the loop of T32
  at tt came out 0.32 degrees above the run before the cut. The post script's
  new check found the column of T8 1.8 mV from its tap. Fix: every node gets
  its nodeset, and the loop of T63 at ss_cold, whose 63 channel switches all
  change from the power-up's code 0, falls back to the power-up.
- Reloading the circuit for each loop cost 2.3 s of parsing a loop, and a
  power-up inside a loop leaves the circuit's sources at zero for every later
  operating point (as met before). Fix: one circuit serves all 13 loops, and a
  loop whose operating point finds T0 below 1 V reloads it with ``reset`` and
  runs again. In CI only the last loop (T63) has fallen back so far, so the
  reload was run once by hand on a copy of the ss_cold low-power deck with 132
  columns and T63 first: the loop of T0 reloaded, and all 13 margins equalled
  those of the run in CI to 0.001 degrees.
- Newton stops within its relative tolerance, so a column, which carries no
  current in DC, ends up to 2 mV from its tap (reltol = 1e-3), while the loop
  gains equal those of a run that reloaded the circuit for each loop to 0.001
  degrees. Fix: the column check allows 10 mV, half the step between
  adjacent taps.
- The settle bench's power-up ramped from 0 V (``optran 1 1 0 100n 60u 10u``
  and ``optran 0 0 0``) stopped with "timestep too small" at ss_cold in both
  ranges, with the register's bridges in the circuit. The power-up from where
  source stepping stopped, with no ramp, passed on the schematic of
  humlad_buf_p at a 100 ns step (``optran 1 1 1 100n 60u 0``), but with
  humlad_buf_p extracted it stopped in both ranges at ss_cold in the first CI
  run, and so did ngspice's own 10 us fallback. On copies of those decks a step
  of 50 ns passed all four runs that fall back (ss_hot and ss_cold, both
  ranges), while 200 ns stopped at ss_hot and 30 us or a ramp stopped at
  ss_cold. Fix: ``optran 1 1 1 50n 60u 0`` in the settle and iq benches.
- The settle bench's drift figure first failed a run above 10 uV, the taps
  bench's limit. In the CI run of commit a41fcd4 the planted fault
  miller_cap_4x, whose PMOS-input buffers recover four times slower, then
  left T37 moving by 62 uV before the first measured row of the model bench's
  transistor settle, so the model bench gave no value and the fault counted
  as not caught. A drift that small moves no settling time against a band of
  2.65 mV. Fix: the limit is a tenth of the first measured row's band
  (265 uV), and the faulty copy's settle then gives 22.8 us against the
  model's 15.7 us at tt. Runs without the fault drift by 0.46 uV at most.
- A taps power-up of 40 us with Newton and gmin stepping left out left T62
  drifting by 28 uV over the last 10 us at ss_cold in the low-power range, and
  stopped at once at ff_cold. The taps bench keeps Newton, gmin stepping and
  the 60 us power-up, and only its drift window was cut to 11 us.
- The follower bench took its AC operating point from a second power-up after
  ``reset``. When the deck was loaded again with the settled state as
  nodesets, as in the stability bench, Newton failed in the four PMOS-input
  runs at ss_hot and ss_cold, and each fell back to a power-up as slow as the
  first. ss_cold then took 294 s instead of 162 s (``signoff sim
  signoff/humlad_drawn.toml follower -j 2 --corner ss_cold``). The first
  power-up of a PMOS-input run at ss_cold already took 75 s and 52,806
  iterations, while each whole run elsewhere took 5 to 12 s, and this made up
  most of the 157 s of ss_cold in CI. Newton from the nodesets converged in 15
  iterations with abstol at 10 pA or 100 pA, but not with 1000 iterations
  allowed or with vntol at 10 uV. Fix: the follower bench sets abstol to
  10 pA. Its power-up at ss_cold then takes 1,891 iterations, every AC
  operating point converges by Newton from the nodesets, the bench's ngspice
  time fell from 239 s to 66 s, and no phase margin moved by more than
  0.001 degrees.
- The taps bench then took 1,609 s of ngspice time over its 160 runs, 1,180 s
  of it at ss_hot and ss_cold, where 46 of the 80 runs fell back to the
  power-up. In such a run at ss_cold, gmin stepping took 9 s, the power-up
  7.6 s and the drift window 3 s. Newton failed in every run, and where gmin
  stepping converged (every run at tt and ff_cold, and the other 34 at the
  slow corners), it still took 2 to 3 s of a 5 s run. Nodesets on the 64
  taps at their design voltages changed nothing, and Newton still failed at
  tt and in both ranges at ss_cold.
- Nodesets on the level shifters, the dividers and the bias as well let
  dynamic gmin stepping converge at ss_cold, but only after about 1,100
  iterations (3 s). With gmin stepping then left out (``optran 1 0 0``),
  Newton failed at ff_cold and the power-up stopped at once on NaN node
  voltages, so the run gave no taps.
- Nodesets on every node, taken from the settled state of sample 1 at one
  corner, let Newton converge in about 20 iterations, but at the default
  reltol the state it stopped in was not at rest. At ff_cold the first
  transient steps kicked T49 by 0.54 mV (low-power range, state from ss_cold)
  and T63 by 0.12 mV (fast range, state from tt), and the post script failed
  both runs on drifts of 360 uV and 37 uV. A state taken at tt also left
  Newton failing at ss_cold in the low-power range. With reltol = 1e-4 or
  1e-5 the kick of T49 fell to 6 uV, still 3.9 uV of drift, and with
  reltol = 1e-6 it was gone.

These were run with ngspice by hand on copies of the decks of a ``signoff
sim signoff/humlad.toml taps -j 3`` run, one sample at a time.

Fix: the taps bench sets every node but those inside the extracted devices
and the sources to the settled state of sample 1 at ss_cold in its own range
(bench/taps_nodesets.spice, at code 26), and runs at reltol = 1e-6. Newton's
tolerance (3 uV at 3 V) is then below the drift check's 10 uV, and the tighter
tolerance costs the transient at rest no time. Its fallback stays as it was.
``signoff sim signoff/humlad.toml taps -j 3`` then found every one of the 160
operating points by Newton, in 433 s and 388 s of ngspice time in two runs
(96 to 113 s at each corner), and every tap_error value within 0.0002 mV of the run before, with
0.56 uV of drift at most. The six taps runs of ``signoff sim
signoff/humlad_crossings.toml taps`` and eight schematic runs at ss_cold and
ff_cold (``--schematic --samples 2``) converged by Newton too, with the
crossings' figures as in their record. The fallback at reltol = 1e-6 was run
on three decks without the nodesets, and the power-up passed in 27 to 40 s
against 20 s before.

Note that ngspice ignores a nodeset on a node that no longer exists, with only
a warning ("Nodeset on non-existent node"). After a change to the circuit or
its node names, Newton can then fail and the run falls back to the power-up,
which signoff notes. Write the table again from a settled run with
``wrnodev`` when that happens.

Taps bench operating point with the extracted cells
---------------------------------------------------

The first CI run with the extracted buffer and bias (commit 52ef5e1) gave no
tap_error value in 3 of its 160 taps runs, all at ss_cold (samples 16 and 19
in the low-power range, sample 19 in the fast range). In each, Newton, gmin
stepping and source stepping failed, and ngspice's transient fallback stopped
at once with "timestep too small". The bench took its operating point from
ngspice's default chain.

- Attempt 1, a power-up alone (``optran 0 0 0 100n 60u 10u``) and 50 us of
  transient after it: ``signoff sim signoff/humlad.toml taps --corner
  ss_cold`` stopped in the fast range in sample 4, with "trouble with node
  vin0" at the first time point.
- Attempt 2, the same power-up at a 50 ns step: sample 4 passed, and sample 13
  in the low-power range stopped instead (ss_cold and ss_hot, 80 runs).
  Steps of 200 ns and a 20 us ramp failed sample 4 as well.
- Attempt 3, Newton and gmin stepping kept, source stepping left out, and the
  ramped 60 us power-up as the fallback (``optran 1 1 0 100n 60u 10u``): all
  160 runs at the four corners passed, with the same worst tap errors as
  before (6.42 mV at ss_hot, 6.31 mV at tt), and the six taps runs of the
  crossings gave the same figures as in their record.

Fix: the taps bench uses attempt 3, and reads the taps after 50 us of
transient that follows the operating point. That this passes rests on those
runs, not on a proof, as for the stability bench above.

Real-number model of a row's settling
-------------------------------------

The settle bench at tt (fast range) shows what the model has to follow. When
132 columns at 0.3 V are switched onto T26, the drive points on T20 and T32
dip by 124 and 150 mV, come back through their design voltage after 1.9 and
2.7 us and overshoot by 21 and 31 mV, because each buffer's integrator has
wound up while it carried the row current. The column follows the drive
points, overshoots the tap by 10 mV at 8 us, and leaves the 2.65 mV band for
the last time at 12.2 us. A first-order row with tau = 1.49 us alone would
settle in 9.25 us.

- Attempt 1, T_SR as the follower's slew rate into its dip (0.12 V at
  0.44 V/us, 0.3 us) and the dip's resistance added to the tap's Thevenin
  resistance: 10.9 us against 12.2 us at tt, 11 % short.
- Attempt 2, each drive point as its output resistance in parallel with the
  inductance of its closed loop, in a two-pole row: 10.7 to 12.2 us at tt for
  a recovery time constant of 1.8 to 2.2 us, with a 4 to 6 mV overshoot
  against 10 mV. The settling time jumps by 4 us where the overshoot crosses
  the band, so a small error in the buffer's time constant gives a large one
  in the row.
- Attempt 3, T_SR as the time from the load step to the turning point of the
  drive point's recovery, taken from a block bench that loads each buffer with
  the row's own current (a step of I_dp that decays with the row's tau) and
  expressed as R_out = dip/I_dp and SR = dip/T_SR: 12.83, 17.33, 12.96 and
  9.65 us against 12.20, 16.29, 12.28 and 9.28 us at tt, ss_hot, ss_cold and
  ff_cold (5.2, 6.4, 5.5 and 4.0 %, ``signoff sim signoff/humlad.toml model``
  on the schematic of humlad_buf_p and the extracted buffer and bias).

Fix: the model uses attempt 3. Its dip held nearly constant (0.24 to 0.32 V)
from 0.88 to 1.89 mA at the four corners, because the class-AB output
resistance falls as the current rises, so the model holds the dip at its value
at the measured current for larger currents (the drive-point codes, where the
row current is several milliamperes). Without that limit the row onto T0 at
ss_hot took 52 us of recovery in the model and did not finish in its 40 us.

Icarus Verilog 13 gave two traps on the way. ``design`` and ``edge`` are
keywords of SystemVerilog and can't name variables, and a queue of reals in
an automatic task made vvp stop with a segmentation fault, so the model's
testbenches sample the column into a fixed array.

Control register flow
---------------------

The first floorplan of humlad_ctrl put the core at y = 20.16 um. The flow
moved it up to the next row boundary at 22.68 um (IFP-0028), which left 26
rows and a core of 98.28 um, under the 100 um that the power ring needs. The
core is now given on the 3.78 um row grid (27 rows) with the die top at
145.32 um.

The flow records only the worst slack over its two corners. A hook after the
final report (flow/humlad_ctrl/corner_slack.tcl) adds the setup and hold slack
of each corner to the metrics, and bench/flow_post.py checks that their
smaller value equals the flow's own worst figure.

Logic bench stimulus
--------------------

The first version of the logic bench's short reset pulses could run past a
clock edge, so a check of the register would have judged a reset and a load
at once. A guard in the testbench stops the run with an error when that
happens, and each cycle now starts from the last clock edge.

Fast-range stretch settling at ss_hot
-------------------------------------

The fast-range settling of 16.3 us at ss_hot misses the stretch goal of
15 us, and the row gates nothing. At ss_hot the rsil units are 34 % above
typical (107 Ohm), so the row's time constant is 1.93 us against 1.49 us at
tt. Each attempt below changed the string unit and the channel's transmission
gates and was run with ``signoff sim signoff/humlad.toml settle --corner
ss_hot --at fast=1``.

- Attempt 1, units of 70 Ohm (2 x 19.07 um) and transmission gates of twice
  the width (16 and 5 um, two fingers), which halves the on-resistance to
  5.1 kOhm at ss_hot: 15.40 us.
- Attempt 2, units of 64 Ohm (17.2 um) with the doubled gates: 14.93 us.
  Gates of three times the width gave 14.87 us, because the string and the
  column's own line (R_line/3N = 38 Ohm) then dominate the channel's share, so
  the gates were kept at twice the width.
- Attempt 3, units of 62 Ohm (16.65 um) with the doubled gates: 14.79 us at
  ss_hot and 11.14 us at tt, quiescent current 0.565 mA in the low-power range
  and 0.884 mA in the fast range at tt, tap error over two samples unchanged
  (4.35 mV at tt), and the smallest phase margin at 132 columns up from 52.1
  to 54.0 degrees at ff_cold. But the settle bench's operating point failed at
  ss_cold in the fast range ("timestep too small" at the first time point),
  and the model came out 7.2, 6.9 and 7.9 % short of the transistors at tt,
  ss_hot and ff_cold (``signoff sim signoff/humlad.toml model``). With the
  smaller time constant of the string, the drive points' recovery tail sets
  more of the row's settling than the model's additive T_SR allows for.

The design then stayed at 80 Ohm units and single-width gates, with the
stretch goal missed at ss_hot.

- Attempt 4, once the settle bench started from its checked 60 us power-up:
  units of 62 Ohm (16.59 um) with the doubled gates gave 14.76 us at ss_hot,
  and 58 Ohm units 14.47 us, but 58 Ohm units put iq_lp at 0.579 mA. The
  fast range's legs 10 % higher (MMASTER_HALF of 1.2 units) took the
  62 Ohm string to 14.22 us at ss_hot, with iq_fast at 0.952 mA. Every
  settle run converged, ss_cold included, and the model came out 4.3 to
  5.6 % short, within its 10 % (``signoff sim signoff/humlad.toml settle
  stability model startup iq``). doc/string_trade.rst gives the trade and
  its runs.

Fix: attempt 4 is the design. settle_fast_stretch is met at every corner.

Model at every code
-------------------

The model is to lie within 10 % of the transistors at every code and in both
ranges (the project's rows model_agree_codes and model_agree_lp, five rows
in each range at every corner, and the every-code sweep in doc/codes.rst). It is met at the
mid-string taps and missed at the drive-point codes and their neighbours.
Each attempt kept the string as the chain of its 13 drive points and the
column as its RC, and changed the buffers' loop. The every-code figures are
steps from 0.3 V and 2.7 V, 126 in each range and corner, from
``tools/codes_table.py`` on the sweep of ``make codes``; the model bench's
figures are from ``signoff sim signoff/humlad.toml model``.

- Attempt 1, each buffer a single-pole loop (its first stage integrating at
  the unity-gain frequency of its unloaded loop deck, up to its slew rate)
  with the output stage's drop fitted to the dips under held steps of
  current: 24 to 31 steps beyond 10 % in each corner and range, median
  error 3.1 % (fast) and 6.0 to 6.6 % (low-power), worst 40 % (fast) and
  93 % (low-power). The mid-string taps missed by up to 28 % where the
  transistors' column swings once more through the band (code 48 from
  0.3 V: 11.7 against 8.4 us at tt, with the columns within 0.1 % of the
  step of each other), and the drive points by 20 to 90 %.
- Attempt 2, the loop's second pole added from the unloaded phase margin
  (p2 = w_u / tan(90 deg - PM), 1.9 MHz in the fast range at tt): 18 to 20
  steps beyond 10 %, median 1.5 to 1.8 % (fast) and 3.0 to 4.0 %
  (low-power); 94 to 100 of the 102 mid-string taps within 10 %; the drive
  points still off, worst +84 % (fast, 0 to 55) and +89 % (low-power, 0 to
  62). On an earlier six-row set of the model bench at tt (codes 63, 26, 0,
  37, 11, 63, 32): 0.1 to 5.1 % at the mid taps
  and the second-stage drive point in the fast range, +14.1 % (26 to 0) and
  +18.6 % (11 to 63) at the first-stage drive points; in the low-power range
  1.6 to 2.9 % at the mid taps, -11.5 % and -24.4 % at the first-stage drive
  points and +11.8 % at T32. In the CI run of commit e5c9461, on the five
  rows at the four corners: model_agree_codes 18.8 to 49.8 % (26 to 0 at
  ss_cold) and model_agree_lp 17.4 to 24.5 % (63 to 32 at ss_hot), with the
  settle bench's steps within 1.5 % (model_agree).
- Attempt 3, as attempt 2 with the unity-gain frequency taken from the
  output's recovery rate under the held current steps instead of the loop
  deck (175 and 178 kHz for 164 and 162 kHz in the fast range, 123 and
  116 kHz for 104 and 105 kHz in the low-power range), on 20 steps at tt
  (a study outside the benches, with the same sweep): the drive points
  moved by a few percent, 0 to 55 still +85 % and 0 to 62 still +72 % in the
  low-power range, and the mid taps moved off by up to 6 %.

Cause: at a drive-point code the 132 columns hang on one buffer through the
channel alone and draw tens of milliamperes for a few hundred nanoseconds.
A block run of humlad_buf_p alone driving the column from 2.7 V to T55 in
the low-power range shows its class-AB gates pushed apart through the Miller
capacitors (gn from 1.43 to 1.10 V and gp from 1.66 to 2.08 V over the 3 us
after the row starts), so the output stage gives far more current at a given
drop than under a held step, and for microseconds afterwards. The model's
output stage has no memory of the swing.

The model is attempt 2. model_agree_codes and model_agree_lp stay pending
with their figures until the whole specification is built; a model of the
class-AB gates' state is the next step.

Planted Miller fault and the closer model
-----------------------------------------

With the buffers' loops taken from their block decks, the model follows the
four times larger Miller capacitor of the miller_cap_4x fault: on a patched
copy the model bench gave 2.7 % at tt and 2.3 % at ss_hot on the settle
bench's steps (``signoff sim signoff/humlad.toml model``), so model_agree no
longer caught the fault, and the transistors' settle_fast stayed within its
20 us (19.19 us at ss_hot). Fix: the project's row model_unity_gain holds the
model's smallest fast-range unity-gain frequency to the buffer budget's
100 kHz at ss_hot; the fault gives 31.25 kHz there, and the design 122.4 kHz.

Share bench on the co-simulated register
----------------------------------------

The share bench runs humlad_ctrl in Icarus through ngspice's d_cosim, with a
burst of clocks through each share sequence, where the settle bench needs only
the clock that loads each row. Three things went wrong before it ran.

1. The share phase came out at four or five clocks instead of N_SHARE = 8.
   The register reached ngspice's digital side through an adc_bridge with the
   logic's thresholds at 30 and 70 % of VDDL, and the clock passed through the
   unknown state between them. Icarus counts 0 to X and X to 1 as two rising
   edges, so the share count ran twice as fast (a bench of the register alone
   gave 0.4 us and the channel connecting on the same edge as the share
   ended). Fix: the clock goes through a bridge of its own with one threshold
   at half of VDDL. The settle and iq benches load once a row, and a second
   edge with load high loads the same fields again, so they are unchanged.
2. A run at tt in the fast range took 710 s of CPU. At each change of the
   register's outputs d_cosim cut ngspice's step so that the output came out
   after its default delay of 1 ns, and ngspice then took over a thousand
   steps of a few picoseconds in the microsecond after each load. Fix: the
   register's outputs follow its clock by 5 ns, as a flip-flop's would, and the
   load's microsecond took about 40 steps.
3. With 2 ns clock edges every run stopped with "timestep too small"
   7.4 ns after the first shared load, on a node of the other channels'
   select drivers. It stopped at the same place with rshunt at 1e9, with 5 ns
   edges on the other channels' selects, with a 10 ns register delay (there
   12.4 ns after the load), with a 100 ns largest step, with Gear of order 2,
   with the sparse solver in place of KLU, with abstol at 1e-11, with a plain
   load ahead of the shared one, with the row moved by 1.3 and 2 us, and with
   the register before its last two changes (runs at tt of the deck up to
   0.6 us after the first shared load). Fix: the clock's edges take 4 ns, and
   the same deck then ran on.
4. The share bench overran its 10 CPU minutes by far. A run of one range at
   one corner, as the settle bench runs its deck (reltol 1e-4, Gear, a
   largest step of 200 ns), took 7.6 CPU minutes at tt in the fast range, so
   the eight runs of four corners and two ranges would have taken about an
   hour. Each load switches the select lines of 132 columns in three trees
   (the drawn channel and the two lumped groups), and ngspice took 300 to
   600 steps of a few picoseconds after each such edge, at about 30 ms a
   step on the bench's 10,521 equations; without the two lumped trees a step
   took 3.7 ms of device evaluation against 6.5 ms. Three attempts:

   a. The operating point from nodesets, of the taps bench or of the share
      deck's own settled state, or with the register's bridges giving their
      reset values before the reset: Newton failed every time and gmin
      stepping took as long as the 60 us power-up (about 45 s at tt).
      The register's outputs are zero, not unknown, during ngspice's
      operating point. Kept out.
   b. One deck for both ranges (eight rows in the fast range, then eight in
      the low-power range, one power-up), the specification's two steps
      first, and the other channels' complements through digital inverters
      so that every bridge ramps: 12 minutes at tt at the settle bench's
      settings (wall time, with other runs beside it), 6.7 CPU minutes at
      reltol 1e-3 with Gear.
   c. The trapezoidal rule and a largest step of 500 ns at reltol 1e-3:
      5.6 minutes at tt (8,967 steps against 22,158 at the settle bench's
      settings). Then twelve rows in place of sixteen, because the flip's two
      rows of dot inversion draw the same charge (4.4703 and 4.4705 nC
      without a share at tt in the fast range), so the saving compares 0 to
      63 with a share against 63 to 0 without one and two rows that only
      brought the column back went; a largest step of 1 us; and 20 ns clock
      edges: 5.6 CPU minutes at tt for 7,003 steps, on a machine with nothing
      else running, the figures within 0.5 % of the settle bench's settings
      (ts_fast_us 3.5377 against 3.5185, ts_lp_us 7.0144 against 6.9789,
      saving_fast_pct 57.94 against 57.96, cost_nc 1.8067 against 1.8018).
      Kept. The deck runs once a corner inside the model bench, whose share
      comparison it also serves, so that the model bench does not power up a
      share deck of its own, and the planted Miller fault's row,
      model_unity_gain, moved to a loop bench of one deck, so that the fault
      no longer runs the whole model bench. The share deck still costs over
      20 CPU minutes over the four corners against the 10 planned
      (doc/verification.rst gives the CI run's figure).

Model bench's rows deck with the channel's enables
---------------------------------------------------

After the tree's last level became two gates with enables, the model bench's
rows deck stopped at tt with "timestep too small" on ENLOW at the first row's
edge (17 us). ENLOW came from a bridge with its levels swapped (out_low at
VDDL, out_high at 0), which steps at once instead of ramping over its 2 ns,
into the level shifter's input. Fix: each complement comes from a digital
inverter through an ordinary bridge, and each true bit through a buffer of
the same delay; the deck ran at tt with model_agree at 0.856 % against 0.9 %
before the change.

Model of the share phase against the share bench
------------------------------------------------

Attempt 1 (``signoff sim signoff/humlad.toml model --corner tt`` on the
share deck's first four rows): the model gives 3.36 us on the shared step
from 63 to T26 against 3.49 us on transistors (-3.7 %), but 5.27 us on the
shared step from 0 to T37 against 3.35 us (+57.5 %). Both groups meet within
5 mV of their mean in both, as on transistors, and the channel connects at
the same clock. After it connects, the model's column falls 2.8 mV below
T37 and comes back over microseconds, which touches the band of 0.2 % of the
design step (2.7 mV) until 5.27 us; the transistors' column stays inside it
from 3.35 us. The small step that remains after a share (0.15 V) leaves the
figure to the drive points' small-signal recovery, which the model misses
at the drive-point codes for the same reason (Model at every code).
model_share_agree stays pending with its figures.

Stability bench with the share switches
---------------------------------------

In the first CI run with charge sharing the stability bench took 706 to 982 s
a corner against 172 to 227 s before, with the same phase margins to the
third decimal. Its share switches had their PMOS gate on select bit 5's
complement instead of VDD, so at the seven drive points of codes 32 and above
the switch's PMOS joined the column to CSH. The settled state that the loops
start from had the switch off, and Newton failed for each of those loops,
which then powered up again through the 60 us transient. Fix: both switches'
PMOS gates at VDD, so that they are off at every code; a run at tt in the fast
range with 132 columns then took 41 s with one power-up and gave 53.324 deg
against 53.279 deg.
