Design review
=============

The plan of Humlad was reviewed before design work began, by reviewers who had
only the specification and the plan and worked concrete cases through it. The
table keeps each fault they showed, how the plan was changed, and the run that
covers it now. A run named here is a ``signoff run signoff/humlad.toml`` row
on the schematic unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ncol = 1 the lumped load of the other columns gets m = 0 and line
       sections of R/0, so 8 of the 24 phase-margin runs can't be measured.
     - critical
     - The stability and settle benches place the other columns only under
       ``.if (ncol > 1)``. One column is the drawn channel alone.
     - Row phase_margin at ncol = 1, 12 and 132 in both ranges at all four
       corners, with all 13 margins in each run's log. In each of the 13 AC
       runs the stability bench takes the column load that the probed tap
       drives (the current into both lines over the tap's voltage, at 10 Hz)
       and fails the run unless it is ncol x 20 pF within 5 %. At tt all 78
       loads came out at ncol x 20 pF to 0.01 % (``signoff sim
       signoff/humlad.toml stability --corner tt``). The follower row of
       signoff/humlad_drawn.toml holds its load to 132 x 20 pF the same way.
   * - R2
     - A 1 ms supply ramp at ff_cold crosses 2.7 V at 750 us and rises another
       0.83 V, so an uncascoded bias with 5 to 15 %/V would take 76 to 110 us
       to come within 5 %.
     - major
     - The bias core and all 13 legs are cascoded. The start-up deck runs both
       ranges in one transient.
     - Row startup at ramp_us = 1 and 1000 at all four corners. The DC sweep
       of the leg currents over 2.7 to 3.6 V was run outside CI once, at the
       four corners, and gave at most 0.13 %/V (0.31 %/V worst local slope).
   * - R3
     - Figures taken against a circuit's own final value pass a dead circuit.
       A bias that never starts gives a start-up time near 0, and a column that
       never moves settles at once.
     - major
     - Settling counts only when the column ends its row within 20 mV of the
       design voltage after moving 90 % of the design step, and start-up only
       when every final leg current is within 30 % of design. Otherwise the
       row or run length is printed. The function row covers both ranges.
     - The measurement tests in tests/test_measure.py, with a flat column and
       a zero-current bias that must fail. The planted fault
       no_startup_kick removes the start-up kick devices of the bias and is
       caught by row startup.
   * - R4
     - Tap error judged in one range only, set by whatever state the register
       and bridges take in an operating point.
     - major
     - The taps bench runs at fast = 0 and fast = 1, with FAST and the code
       from DC levels.
     - Row tap_error, 20 samples at each of the four corners in both ranges,
       with every tap's error in the log.
   * - R5
     - A budget of 2 mV sigma and 3 mV systematic a buffer exceeds 15 mV on a
       second-stage tap in about 7 % of draws.
     - major
     - 1.5 mV sigma and 1.5 mV systematic a buffer, input devices of at least
       44 um2 (NMOS) and 18 um2 (PMOS).
     - Row tap_error, met at all four corners in both ranges. The first-cut
       buffers missed it, and the attempts are in the design failures.
   * - R6
     - With 132 columns on T0 the output pole sits near gm2/2.64 nF, so
       gm1 = 40 uS with 8 pF gives only 35 to 39 degrees, and 66 dB of loop
       gain was out of reach.
     - major
     - Output stage 40 or 20 uA, first stage 4 or 2 uA, class-AB bias 6 or
       3 uA, gm1/Cc about 1 uS/pF with 8 to 10 pF, 45 dB in place, 80 Ohm
       string units.
     - Row phase_margin with each buffer's margin in the log, including T0 and
       T63 in the low-power range at ss_hot with 132 columns. Rows settle_fast
       and settle_lp at ss_hot.
   * - R7
     - Equation 13 of "Two-Stage Driving Circuit for One-Chip TFT-LCD Driver
       IC" can't come within 10 % of the transistors here, since it has no
       switching delay or drive-point recovery and comes out 9 to 11 % short
       at ss_hot.
     - major
     - The model settles in T_d + T_SR + tau ln(dV/band), with its parameters
       from block benches at the same corner. The settle bench runs at
       reltol = 1e-4.
     - Row model_agree at all four corners: the model bench measures R_u,
       R_on, T_d and each drive-point buffer's recovery under the row's
       current at the corner, runs the model in Icarus and the transistor
       settle bench, and prints the difference. tests/test_model.py holds the
       model to 6.21 tau on a row with no delay and stiff drive points, and
       the settle measurement has the same known answer in
       tests/test_measure.py. The planted fault miller_cap_4x, a fourfold
       Miller capacitor in humlad_buf_p, is caught by model_agree.

Not faults, after checking: the tap map, segment counts, divider ratios and
Thevenin resistances, the headroom of each buffer type at its design voltage,
the transmission gates at mid-rail at ss_cold, charge injection at a code
change and the bias after a range switch.

Review of the signed-off macro
------------------------------

With every row of the specification met at the four corners, the signed-off
macro was read again, netlists, benches, model and a CI run of the same
commit, with a few small decks run beside it. The table keeps what that review
showed and the run that shows each repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The model is optimistic at the drive-point codes. The settle bench's row
       from T26 to code 0 takes 6.80, 8.99, 4.79 and 5.24 us on transistors at
       tt, ss_hot, ss_cold and ff_cold, and 4.95, 6.79, 5.28 and 3.78 us in
       the model. The model holds the column still for a fixed T_d + T_SR and
       has no term for the drive points' loop recovery, so its errors cancel
       only at T26 and T37. The low-power range is 12 % short and never
       compared, and the datasheet's "drive-point codes settle in about 5 us"
       comes from the model.
     - major
     - Not yet repaired. The model is to take each drive point's recovery from
       its closed loop in place, slew only while a buffer's output current is
       at its limit, and the low-power range from its own block figures, and
       to be held to a transistor sweep of every code.
     - Open. The datasheet's every-code curve and its drive-point sentence
       still come from the model.
   * - R9
     - The settle bench took its operating point from ngspice's 10 us
       transient fallback. At ss_cold T63 started at 0.416 V and T32 at
       1.4968 V. Row 0 absorbed it, but nothing would have caught a corner
       whose recovery outlasts row 0.
     - minor
     - The settle and iq benches fall back to a 60 us power-up, and the settle
       bench's post script prints the drift of the column, T26 and T37 over
       the 10 us before the first measured row and fails the run above a
       tenth of that row's 0.2 % band (265 uV). doc/verification.rst explains signoff's note on a transient
       fallback as these checked power-ups.
     - The drift figure in every settle run's log: at most 0.46 uV (ss_hot,
       fast range) in the CI run of commit 008bd5c, against the 265 uV
       limit. With humlad_buf_p still from its schematic, every settle figure
       equalled that of the run before the change.
   * - R10
     - CI took 136 to 188 minutes of CPU time, half of it in the stability
       bench, so a machine with 2 cores would need 70 to 95 of CI's 120
       minutes, and one more extracted cell or mode bench could stop every
       landing.
     - major
     - One power-up a stability run, with every loop's operating point by
       Newton from that settled state, shorter drift windows in the taps and
       stability benches, a 300 ns delay deck and 30 us compared rows in the
       model bench.
     - The CPU total that .ci/run prints, 70.2 CPU minutes in the CI run of
       commit 008bd5c against 136 to 188 minutes of CPU time before, and the
       comparison of values.csv before and after the cut in
       doc/verification.rst: the tap error moved by 0.0004 mV at most, the
       phase margin by 0.008 degrees, model_agree by 0.18 points at ss_hot,
       and every other row not at all.
   * - R11
     - The extracted humlad_bias has a floating net (net_3_8_81_41 of the
       merged netlist) with 138 fF to VSS.
     - minor
     - It is the body of the reference resistor's rppd, which Magic extracts
       as a net of its own. The kit's rppd model already puts that
       capacitance on both ends, so it stays, and layout/humlad_bias.tcl says
       so beside the resistor.
     - The merged netlist (the net has no device) and LVS of humlad_bias in
       signoff/humlad_drawn.toml, which matches.
   * - R12
     - The low-power stability run at the crossing ss_bcs with 132 columns
       stopped with "timestep too small" and gave no value.
     - minor
     - The stability bench's operating points from the run's settled state.
     - ``make crossings``, recorded in doc/crossings.rst: 55.5 degrees, every
       row met at every crossing.
   * - R13
     - bench/stability.sp held 13 blocks that differ only in an index,
       bench/startup.sp copied 26 buffer-and-load groups by hand, and the
       same 16-line block of reference sources stood in four decks.
     - minor
     - One loop over the probes in the stability bench's control section, one
       leg-load subcircuit of each buffer type instanced per leg, and
       bench/references.spice included by every deck that needs it.
     - The decks, and values.csv of the phase_margin, startup and tap_error
       rows, unchanged to within the figures under R10.
   * - R14
     - The README's opening carried CI provenance, the fault table and the CPU
       table between the results and the blocks.
     - minor
     - The README opens with the macro, its block diagram and its results,
       then how to run it and the blocks. The CI times, the CPU table and the
       fault table are in doc/verification.rst.
     - README and doc/verification.rst.
   * - R37
     - The quiescent-current rows name no references; their figures hold
       only for the nominal set, and another falling curve draws more.
     - minor
     - Both rows name the nominal references; the datasheet says why others
       draw more.
     - The datasheet and README.

Review of humlad_buf_p drawn and the halved sign-off
----------------------------------------------------

A fresh clone of commit b417f32 ran ``.ci/run`` with an empty HOME, and its
netlists, layout script, extracted netlist and waveforms were read beside it,
with a few decks of that run run again with one value changed. The review of
the plan beyond the specification also set a CPU budget for each later step
(R19).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - With sharing, the drawn cells, boost and standby, the sign-off would
       pass 100 CPU minutes, and the boosted settle rows alone need about 16.
     - minor
     - A CPU budget for each step. For this step, time taken out of the taps
       bench's operating point and the follower's second power-up (R21).
       The later steps keep their own budgets.
     - The CPU total that ``.ci/run`` prints: 78.2 CPU minutes in the CI run
       of commit e5c9461, and 124.4 in the CI run of commit 357fad4 with charge
       sharing, whose share deck took 299 to 332 s a corner against the 10
       minutes planned for all four (doc/verification.rst). Open: the budget
       is missed.
   * - R20
     - The stretch row was missed at ss_hot (16.27 us), although its third
       recorded attempt met it. That attempt was set aside because the settle
       bench's operating point failed at ss_cold and the model came out 7 to
       8 % short, and both had since moved.
     - major
     - 62 Ohm string units, channel gates of twice the width and fast-range
       legs of 2.75 uA, chosen against settle_fast at ss_hot and iq_lp with
       the trade recorded in doc/string_trade.rst.
     - settle_fast_stretch met at every corner (14.22 us worst, at ss_hot),
       iq_lp 0.565 mA and iq_fast 0.952 mA, model_agree 5.6 % worst, in the
       CI run of commit b72f6af; ``make string-sweep``; ``make crossings``,
       with settle rows added, every row met (doc/crossings.rst).
   * - R21
     - ``.ci/run`` took 76.4 CPU minutes on a fresh clone, over the 75-minute
       aim. The taps bench was the largest (1,373 s, 1,001 s of it at the ss
       corners, where gmin stepping failed before the power-up), and the
       follower bench powered up twice in each run.
     - minor
     - The taps bench's operating point by Newton from nodesets at the
       settled state, at reltol = 1e-6, written by ``make taps-nodesets``.
       The follower bench loads its deck again with its settled state as
       nodesets, at abstol = 10 pA.
     - doc/verification.rst: on commit b417f32 the taps bench fell from
       1,609 s to 433 s with tap_error unchanged to 0.0002 mV, and the
       follower bench from 239 s to 66 s with its margins unchanged to
       0.001 degrees. The CI run of commit b72f6af took 65.1 CPU minutes.
   * - R22
     - The three drawn cells take 0.246 mm2 against 0.16 mm2 planned, and the
       26 Miller MIMs (78,650 um2) are 45 % of the kit's recommended MIM total
       for a whole chip (MIM.gR).
     - minor
     - Open. Whether the Miller capacitance can shrink with the boost's
       larger currents is left until the modes are in.
     - The datasheet's area table and the DRC of the drawn cells.
   * - R23
     - The model met model_agree on the settle bench's two steps but was
       optimistic elsewhere: on the row from T26 to code 0 it gave 4.95 us
       where the transistors took 6.80 us at tt (80 Ohm string), it was not
       compared in the low-power range, and the datasheet's every-code curve
       and its sentence "the drive-point codes settle in about 5 us" came
       from the model.
     - major
     - The model solves the string with its 13 drive points and the column
       every 10 ns, each drive point its buffer's closed loop (unity-gain
       frequency and second pole from the loop deck, slew, and an output
       stage fitted to held current steps), with every parameter from block
       decks at the corner in both ranges. The datasheet's every-code curve
       and its sentences come from the transistor sweep (``make codes``).
     - Rows model_agree_codes and model_agree_lp (five rows in each range
       at every corner); doc/codes.rst, the sweep at tt and ss_hot in both ranges with
       the model beside it. The mid-string taps are held (94 to 100 of 102
       within 10 %); the drive-point codes are not, and both rows stand
       pending with their three attempts in the design failures (Model at
       every code).
   * - R24
     - The every-code sweep shows fast-range rows slower than the
       specification's two steps: code 58 from 0.3 V takes 16.77 us at
       ss_hot (12.76 us at tt) against 14.22 us at T26, over the stretch's
       15 us though within the 20 us limit.
     - minor
     - Stated in the datasheet. The row-start boost (step 6 of the plan) is
       to be sized against the slowest code as well as the two steps.
     - doc/codes.rst.

Review of the plan beyond the specification
-------------------------------------------

The plan for the steps beyond the specification (charge sharing, boost and
standby) was reviewed before they were built. This table keeps the finding
that bears on charge sharing; the others come with the steps they concern.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Sharing on every row in column inversion: each column keeps its
       polarity for a frame, so on a static image with the groups on T0 and
       T63 each column moves 1.2 V to the mean and back every row, and VDD
       supplies 66 x 20 pF x 1.2 V = 1.58 nC a row (79 uA at 20 us rows) that
       it would not supply without sharing. A pattern that swaps the groups'
       sense every row is dot inversion, not column inversion.
     - major
     - Sharing pays only where a column's polarity flips and neighbouring
       columns have opposite sense (dot inversion, or the first row of a
       frame in column inversion). SHARE is a field of humlad_ctrl loaded
       with every row, so that the timing controller sets it only there, and
       the datasheet states both the saving and the cost.
     - Rows share_saving (a full-swing flip of both groups with and without
       a share, both ranges) and the figure share_cost (a row on which no
       polarity flips, with a share), both from the share deck at every
       corner in the model bench; the datasheet's Charge sharing section.
