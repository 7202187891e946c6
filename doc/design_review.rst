Design review findings
======================

The plan was reviewed twice before any circuit was drawn. The reviewers read the
requirements and the plan and worked concrete cases through them by hand. The
table keeps each finding, what it broke, what we changed, and the run that now
covers it. Where the part is not built yet, the row says so. Figures quoted here
come from the runs named in the last column; the README gives them with their
corners.

========= ========= ==================================================== ===================================================== ===============================================
Finding   Severity  Failing case                                         Fix                                                   Covered by
========= ========= ==================================================== ===================================================== ===============================================
R1        fatal     Top-plate TG sampling at 1.2 V input common mode:    Bottom-plate sampling. The follower-side plates are   ``th`` bench (held gain, linearity, settling),
                    at ss, 1.62 V, -40 C the NMOS half is off and the    held at VB by switches that open first (TRKE), and    run at tt, ss_cold and ff_hot; convert_typical.
                    channel charge makes the held difference 22 % too    the input plates are shorted in hold. Inputs sit at   ff_hot linearity is still 5 mV (listed).
                    large.                                               0.9 V, followers at VB.
R2        fatal     DAC current added to a pair's tail unbalances it     The DAC steers units inside the pair's split tail.    ``trim`` bench in both modes (trim_range and
                    against the fifth pair and blows slow-mode power.    SPEED divides I_T and I_u by 4 and multiplies R_L     trim_step print the worse mode); power_slow.
                                                                         and R_s by 4.
R3        fatal     +410 mV input: the fine comparator at boundary 64    The alignment saturates at 0 and 63. Since the outer  Overrange levels (+-410 mV, +-600 mV) in the
                    has switched, alignment adds a fold and DOUT wraps   dummies extend the fine crossings to boundaries -14   ``convert`` bench. The logic bench comes with
                    to 0.                                                and 78, two range comparators at boundaries -2 and    the controller's own test bench (not built).
                                                                         66 force 0 and 63 past the ends.
R4        serious   Folder gain of about 2, not 5: a 5 mV comparator     PMOS bleeds carry most of the load current so that    ``comp`` bench with 30 samples at every corner:
                    offset costs 2.5 mV at the input and 0.5 LSB of DNL. I_T R_L is about 0.5 V. Comparators sized for         offset before and after the comparator trim
                                                                         sigma(Vos) of 2 to 3 mV.                              (comp_trim_residual). ``foldcal``. The model's DNL is not
                                                                                                                               built.
R5        serious   A sign-only search ends a step below the crossing.   DEC turns on a half-size unit during each decision,   ``foldcal`` (residual); the stair runs. The
                                                                         so the search ends on the nearest code.               controller's own bench comes with the model.
R6        serious   Follower gain of 0.98 moves the end crossings by     The V/I loop sees the reference span through two      ``levels`` bench (crossing error, tt and
                    7.7 mV, and small followers add 2.4 mV sigma.        replica followers. Followers of 60 um^2.              ss_cold); fold_pretrim; convert_typical.
R7        serious   Fifth pairs of folders 1 and 2 crossing 8 to 12 LSB  Every folder now has two outer dummies and a          convert_typical; the stair rows in slow mode.
                    from a trimmed crossing move it by up to 23 mV.      centring current in two halves on the strings' top
                                                                         taps, so no untrimmed pair crosses inside the
                                                                         range.
R8        serious   Reach counted from code 1000 is only seven steps     trim_range measures from Vmid = (V7 + V8)/2.          ``trim`` bench.
                    up.
R9        serious   At ss_cold the chain needs 0.84 ns of time constant  Strings carry the followers' whole current, with an   ``levels`` bench at the fine strobe (crossings
                    against 0.55 ns in a 2.9 ns hold.                    unloaded drive string beside each in fast mode. The   within 0.82 mV at tt), the ``clkgen`` bench
                                                                         hold is 4.26 ns at tt, the fine strobe comes 3.75 ns  (hold_time) and the stair rows. The folder
                                                                         into it, and the folder outputs are shorted until     outputs reach about 60 % of their final values
                                                                         about 1.9 ns into the hold (doc/notes, strings and    at the strobe, and shifts of up to 0.4 LSB
                                                                         folders settling).                                    remain (short core runs, listed under
                                                                                                                               convert_typical).
R10       serious   Twelve staircase transients need about 3.5           One stair run calibrates once and runs both           A stair run took over an hour of CPU, so it
                    CPU-hours.                                           staircases.                                           runs as ``make stair`` and not yet in CI
                                                                                                                               (doc/runs.rst).
C1        serious   With INP at 0 V during calibration, an off input     Each transmission gate's PMOS well is switched: to    Every ``stair`` run calibrates with INP = INN =
                    switch whose well is tied to its input side forward  its input side while on, to VDD while off (the VDD    0 V; the ``levels`` bench prints the tap error
                    biases its output-side p+ and pulls the selected     switch sits in a VDD well).                           at 0 V and 1.4 V inputs.
                    tap from 1.09 V to about 0.6 V.
C2        serious   Calibration released while the bias still settles    RST_N must stay low until the bias has settled, also  ``bias`` bench (start-up and SPEED settling
                    stores wrong codes for good.                         after a SPEED change. The wait is measured and        times) with the reset_wait and speed_wait
                                                                         published: 2.5 us after the supply is up, 1 us        rows. The power-up calibration run
                                                                         after SPEED changes.                                  (``make powerup``) was not completed yet.
========= ========= ==================================================== ===================================================== ===============================================

Not taken: a 35 um^2 comparator input pair for sigma(Vos) of 0.8 mV, because it
would load the interpolation taps past the settling budget. The bleeds and the
fallback comparator trim of R4 stand in its place.

Later reviews
-------------

Three more reviews read the first converter on transistors, the plan as revised
for it, and the converter at typical. Their findings, with what now covers each:

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - fatal
     - Neighbouring pairs, not I_u R_s, set the trim step and the centring.
     - Outer dummy pairs on strings of 92 segments, so every trimmed pair has a
       neighbour on each side. The step servo is not built.
     - ``trim`` and ``foldcal`` through the real bias and strings at every corner;
       trim_step is listed.
   * - R12
     - serious
     - The interpolation ignores SPEED, so slow mode couples the folders by about
       a half.
     - The interpolation segments scale with SPEED. Their switches are 7 to 15 %
       of a segment, not the plan's 1 % (listed).
     - ``interp`` bench (fold fundamental kept in each mode); ``foldcal``'s
       slow-mode pass with the fast-mode codes (residual_slow_mv).
   * - R13
     - serious
     - VB is pumped by the switch charge.
     - VB buffer that sources and sinks, pedestal compensation in the th, and
       benches that warm up.
     - ``th`` and ``levels`` at every corner.
   * - R14
     - serious
     - The string step does not follow the hold gain over corners.
     - Partly. The input plates now stop tracking after the VB switches are
       off, and the loop resistor is centred over the corners. The hold gain
       still moves with the MIM corner and the plates' track at ss_cold, which
       the loop's replicas cannot copy (3.76 mV worst, two attempts).
     - string_crossing at every corner, listed.
   * - R15, R22
     - serious
     - Comparator offset breaks the DNL budget, and the search carries it into
       the trimmed crossings.
     - A 4-bit offset trim on every fine comparator, searched before the pairs.
     - ``comp`` with 30 samples at every corner (comp_trim_residual).
   * - R16
     - serious
     - Benches do not use the real cells.
     - The bias cell has loop-break ports that core joins, and the stability
       bench opens them on the cell itself. trim and foldcal drive the folders
       from the real levels.
     - ``bias`` (bias_stability); ``trim``, ``foldcal``.
   * - R17, R23, R28
     - serious
     - The converter costs too much CPU for the staircase rows to run in CI, and
       the stair post read a column the deck never wrote.
     - KLU, xtrtol = 3, the cost benchmark, a mux of 108 FETs instead of 236,
       drive strings merged between their links, the post reading v(done), and
       DC benches without the fine comparators. The stair bench runs in CI at
       every corner over two samples; a run's cost against the plan's 40
       CPU-minutes is listed with its figures (stair_cost).
     - ``make cost`` (doc/notes, cost of the whole-converter runs); a test of the
       post on a capture with DONE; the stair rows in CI.
   * - R18, R25, R34
     - fatal
     - Tracking resumed before a slow decision; EQ's release and the fine strobe
       came from different chains, so the settling window shrank at ss_cold and
       did not grow in slow mode.
     - The fine strobe rises on a short poly RC delay of the clock's falling
       edge, and EQ falls on the same delay of the rising edge followed by a
       second poly RC delay of about 1.2 ns, so the window is the clock's high
       phase less that delay at every corner; SPEED quadruples the poly. The
       hold ends on a third poly delay, after the fine decision.
     - ``clkgen`` at every corner in both modes (window and decision margin rows).
   * - R19, R29, R31, R32
     - fatal
     - The step is stretched by the neighbours, most at ff_hot and differently in
       each mode.
     - R_s is six times longer in slow mode than in fast mode, which gives the
       same eta in both modes at tt and ss_cold. The chopped step servo of the
       plan is not built.
     - ``trim`` prints eta for each mode at every corner; trim_range and
       trim_step are listed.
   * - R20
     - fatal
     - Turning off slices of a pair in slow mode moves its offset.
     - Every pair keeps all of its devices in both modes.
     - ``foldcal``'s slow-mode pass.
   * - R21, R30
     - fatal
     - A neighbour trimmed later moves a finished crossing.
     - The split search: three decisions for every crossing, the last decision in
       a second pass for the twelve that have a neighbour trimmed later.
     - ``foldcal`` searches in that order; the controller's sequence test counts
       99 cycles.
   * - R24
     - fatal
     - The pair tails have no headroom at ss_cold.
     - VB is a native diode above a level at the followers' current density, and
       the level is 0.1 V higher (doc/notes, pair tail headroom).
     - ``levels`` at every corner (pair_headroom).
   * - R26
     - fatal
     - No power is left for the step servo.
     - The loaded strings carry 450 uA on segments a third longer. The drive
       strings, which run in fast mode only, carry 900 uA, so that the held
       level still settles (doc/notes, hold settling with 450 uA strings).
     - power_fast and power_slow; hold_settling.
   * - R27
     - serious
     - A step between consecutive levels was held wrongly at ss_cold.
     - The levels bench steps its input between codes 13 and 14 as the staircase
       benches do, on the real clock generator and hold.
     - ``levels`` at every corner (hold_history).
   * - R33
     - serious
     - A comparator trimmed with its gates on one input sits at the wrong common
       mode.
     - EQ is held while CALC is high, so the gates sit at the folders' working
       common mode.
     - ``comp`` at every corner.
   * - R35
     - fatal
     - The converter benches measured against a span 3 % wider than the ladder's
       at the pins.
     - Every bench feeds the references through 2 ohm, so the span at the pins is
       within 0.3 % of 400 mV.
     - ``convert`` at the pins' scale (convert_typical, listed).
   * - R36
     - serious
     - Slow mode after calibration reads level 55 as code 24.
     - The coarse comparators decided 1.5 ns into a slow-mode hold, before the
       strings had settled, and the boundary at 48 sat near 56. STBC now rises
       with EQ's release, 3.7 ns into a slow-mode hold.
     - The stair bench's slow rows, in CI at every corner.
