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
R4        serious   Folder gain of about 2, not 5: a 5 mV comparator     PMOS bleeds carry most of the load current so that    ``comp`` bench (offset search, decision time,
                    offset costs 2.5 mV at the input and 0.5 LSB of DNL. I_T R_L is about 0.5 V. Comparators sized for         kickback); 30 samples at tt give sigma 4.1 mV,
                                                                         sigma(Vos) of 2 to 3 mV.                              listed. ``foldcal``. The model's DNL is not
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
                                                                         published: 2.5 us after the supply is up, 400 ns      rows. The power-up calibration run
                                                                         after SPEED changes.                                  (``make powerup``) was not completed yet.
========= ========= ==================================================== ===================================================== ===============================================

Not taken: a 35 um^2 comparator input pair for sigma(Vos) of 0.8 mV, because it
would load the interpolation taps past the settling budget. The bleeds and the
fallback comparator trim of R4 stand in its place.
