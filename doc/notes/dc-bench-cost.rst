Trim and foldcal benches: levels and run time
=============================================

Both benches step a transient from one DC state to the next on the real bias,
shift, fold, interp and comp cells. The string tops used to come from two
controlled sources at a fixed 1.25 V common mode. They now come from copies of
the th cell's two native followers, with their gates driven from the bias cell's
own VB plus or minus half the held difference through 250 ohm. OP and ON then
sit where the followers put them at each corner. Without mismatch the operating
point gives OP = ON = 1.132 V at tt and 1.089 V at ss_cold, with VB at 1.083 and
1.143 V, so the followers shift by +49 and -54 mV. The held difference reaches
OP - ON with a gain of 0.90 at tt and ss_cold (trim bench, schematic).

VB is the bias cell's DC level here. In conversion the switch charge lifts it,
to about 1.14 V at tt in the levels bench, and what is left of the th's pedestal
puts the held gates a few tens of millivolts from VB. A bench that wants those
levels too must clock the th cell, which a DC search cannot afford.

The figures keep their meaning. A crossing is found in OP - ON and referred to
the converter's input through the string step, as before, and the search places
the input where OP - ON equals the crossing's tap difference on the strings.

Where the time went
-------------------

A foldcal run cost about 50 CPU-s at tt and ten CPU-minutes at ss_cold with
mismatch. Probe runs at ss_cold without mismatch showed four causes.

* The ``.ic`` line of the bias lines is applied again by ngspice at every
  ``resume``. At tt its values were close enough not to matter. At ss_cold every
  DC state then cost about 250 Newton iterations instead of 8, because the first
  steps after each resume pulled NU, NT, NS, NC and VB back to their tt values.
  A ``.nodeset`` does the same. Both benches now start from an operating point
  with neither.
* Device bypass left the operating point unconverged: at ss_cold the string step
  read 4.65 mV with bypass and 4.98 mV without, and NU still moved by 3 mV a
  microsecond. Bypass is off.
* The operating point needs 2600 to 4300 iterations of gmin stepping at ss_cold.
  The sixteen comparator latches sit metastable in it, and the drive strings'
  cascode gate floats (see below). Source stepping takes about 1400.
* A trim switch that turns off inside one long step fails Newton until the step
  is cut to about 0.2 ns, which cost about 350 iterations a decision. We first
  filtered every control line with 1 kohm and 100 pF. Switches that turn on were
  then cheap, but a change from code 1000 to 0100 still cost about 300
  iterations, because both switches of a DAC bit are briefly off and the unit
  node falls within a nanosecond whatever the gate edge. The filter was taken
  out again. A change that turns a bit off is now made on a breakpoint with
  another one 1 ns later, so the steps start at 0.1 ns, and it costs about 50
  iterations. A change that only turns bits on takes two long steps, like a
  change of vin.

A change of vin alone needs no breakpoint: two gear steps of 1 us settle the
strings and folders, so the secant states stop on ``v(clock)`` and cost about six
iterations each.

Runs with one gear step a secant state, or with each decision ended 200 ns after
its code change, were cheaper but read the same sample at ss_cold up to 0.4 mV
differently, and the 200 ns run ended on other codes for two of the sixteen
crossings. Part of that is the drift described at the end, so we kept two steps
and 1 us.

Cost a run
----------

CPU time a run on the schematic, from three mismatch samples for foldcal and none
for trim, on a machine that ran about seven other simulations at the time:

======== ========== ========== ==========
Bench    tt         ss_cold    ff_hot
======== ========== ========== ==========
foldcal  47 CPU-s   58 CPU-s   32 CPU-s
trim     54 CPU-s   52 CPU-s   76 CPU-s
======== ========== ========== ==========

A foldcal run at ss_cold spends about 1400 Newton iterations on the operating
point and most of the rest on the 76 decisions of the split search and the secant
searches of its three passes, at about 10 ms an iteration. The target of 30 CPU-s
a run is met at ff_hot only. What remains would need fewer iterations a decision
or a smaller netlist: the sixteen comparators add gate loads only, which change no
DC figure, but they are a third of the FET instances.

Where a foldcal run goes now
----------------------------

We read the Newton iterations of every DC state from ngspice's own counters
(``rusage``) on mismatch sample 1 at tt, with the deck as it stood in the last
CI rehearsal. An iteration costs about 9 ms at tt and at ss_cold, three
quarters of it in the device load, and each run also spends about 7 s reading
and expanding the kit's models before the operating point.

========================================== ======= =========== ==========
Part of the run                            Stops   Iterations  Timepoints
========================================== ======= =========== ==========
operating point and first microsecond      1       790         14
gain and DEC high                          4       73          26
split search, first pass                   96      2100        612
split search, second pass                  24      624         201
DEC low, SPEED low and slow-mode waits     10      180         54
secant searches of the three passes        137     712         280
========================================== ======= =========== ==========

The split search costs most. A decision whose code only turns bits on takes
about 13 iterations, but a decision that turns a bit off takes about 55 on the
breakpoint path, and the state after it about 20 more, because the
breakpoint at its end starts that state on short steps again. Taking every trim
change in one long step instead (sample 1, tt and ss_cold) gave the same figures
to the last printed digit, and most such changes converged in 13 to 27
iterations. Changes that turn off bit 2 or bit 1, or bit 0 as the code of the
previous crossing is settled, often failed Newton four times in a row at ss_cold, at 100
iterations a failure, because ngspice never lets a time point stop before 100
iterations whatever ``itl4`` says. The first pass then took 1680 iterations at
tt, against 2100 on the breakpoint path, but 4304 at ss_cold, so the breakpoint
path stays. A breakpoint alone
does not give a short first step either: ngspice starts the step after a
breakpoint at a tenth of the distance to the next one, so it is the second
breakpoint 1 ns after the change that brings the step down to 0.1 ns.

The operating point needs source stepping, and that took 450 to 1750 iterations
over the samples at ss_cold. On two samples of the CI rehearsal at ss_cold (8 and
28) it failed, and ngspice fell back to its transient operating point. The
sixteen fine comparators sit with their strobes low, so each NOR latch holds and
the supply ramp has to follow its metastable point. The bench now pulls every
comparator's Q low through 20 kohm, which carries no current once Q is low, and
skips the plain Newton attempt that always failed first. On sample 8 at ss_cold
source stepping then converges in 772 iterations where it had failed after 2452,
and on sample 2 it takes 1104 instead of 1746. NU, VB, OP, ON and the string ends
agree with the transient fallback's to eight digits.

Two smaller changes remove breakpoints the search does not need. A trim change
that turns a bit off still starts on a breakpoint with another 1 ns later, but
its state now ends on ``v(clock)``, so the next state starts on 1 us steps. The
slow-mode secant search takes its first step on the slow slope of the previous
crossing instead of the fast slope.

Runs before and after, schematic, ``signoff sim signoff/adc.toml foldcal`` with
four samples (figures), and the same decks run alone under ``time`` for the
iterations and CPU time. The machine ran three to six other simulations, more
during the runs after:

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Iterations
     - CPU
     - residual_mv
     - residual_slow_mv
     - pretrim_mv
     - eta
   * - tt, sample 1
     - before
     - 4479
     - 47 s
     - 5.546
     - 17.308
     - 32.974
     - 0.7021
   * - tt, sample 1
     - after
     - 4235
     - 56 s
     - 5.546
     - 17.222
     - 32.974
     - 0.7021
   * - ss_cold, sample 1
     - before
     - 4415
     - 46 s
     - 5.046
     - 12.174
     - 22.945
     - 0.5906
   * - ss_cold, sample 1
     - after
     - 4474
     - 59 s
     - 5.046
     - 12.057
     - 22.945
     - 0.5906

The CPU times differ more by the load than by the deck, so the iterations are
the figure to compare. At tt all four samples read the same residual_mv,
pretrim_mv and eta before and after (residual_mv 5.546, 5.480, 4.680 and 4.747
mV), and residual_slow_mv read 17.222, 11.559, 12.009 and 5.629 mV after against
17.308, 11.559, 12.014 and 5.683 mV before. At ss_cold the same holds for all
four samples (residual_mv 5.046, 4.614, 1.901 and 2.678 mV), with
residual_slow_mv at 12.057, 6.991, 7.527 and 2.848 mV after against 12.174, 7.055,
7.528 and 2.856 mV before. ff_hot was not run after the change. The slow-mode residual moves by about 0.1 mV, which is the
secant search's own resolution, because its path now differs. The target of
30 CPU-s a run is not met at any corner: the split search's breakpoint states
and the operating point together are about 3000 iterations at ss_cold, 27 s
before the model load.

What would reach it
-------------------

The fine comparators add only gate load to the interpolator outputs, so no DC
figure depends on them, yet they are a third of the FET instances and the cause
of the hard operating point. A DC bench that loads each interpolator output with
an equal fixed capacitance instead should cut the time an iteration takes by up to
a third, and it would take the latches out of the operating point. The split search's turn-off changes
would also be cheap if the trim switch's inverted gate did not swing the whole
supply within a single Newton step.

Comparators left out
--------------------

The DC benches now leave the sixteen fine comparators out, and every DC bench
skips the plain Newton attempt on its operating point. The interpolator outputs
carry no other DC load, so only the time changes. Runs on the schematic with the
slow-mode R_s six times the fast one, before and after side by side:

========================================= ========================= =========================
Run                                       before                    after
========================================= ========================= =========================
foldcal ss_cold, samples 1 and 2,         residual 4.6104..5.0563   residual 4.6107..5.0558
residual_mv and residual_slow_mv          slow 10.001..19.635       slow 9.9654..19.384
foldcal ss_cold sample 1, ngspice alone,  109.5                     45.2
user CPU-s, load about 7
trim tt, step_fast_mv and step_slow_mv    5.1387, 8.5755            5.1544, 8.5737
========================================= ========================= =========================

The pre-trim spread and eta read the same to four digits. The slow-mode residual
of one sample moved by 0.25 mV, more than the secant's 0.1 mV resolution. That
residual sits on crossings 5 and 10, which are 8 to 19 mV out in slow mode, where
the secant's stopping rule is coarsest.

In the CI rehearsal that followed, a foldcal run cost 28, 35 and 25 CPU-s at the
median at tt, ss_cold and ff_hot with eight runs sharing eight cores (61, 65 and
51 before), so ss_cold is still over the 30 CPU-s of the budget. The operating
point of ss_cold sample 15 again converged only through the transient fallback.

Two later CI rehearsals ran the same deck (the only change to it reorders a
flag's reset without changing what it does). In the first a foldcal run took
about 19, 22 and 16 s at the median at tt, ss_cold and ff_hot; in the rehearsal
of 3cbd66a 11.3, 11.7 and 10.0 s, worst run 20.6 s at ss_cold. These are the
wall times of single-threaded runs, eight on eight cores, with the CI using 7.7
cores on average (/usr/bin/time), so they are close to CPU time. The stair runs
of the same rehearsals fell from 71 to 73 minutes to 47 and then 38 to 40. The
rows' figures in the README's tables, written from an earlier rehearsal, read
the same in the rehearsal of 3cbd66a, so the machine alone moved the run times,
by up to three times. The budget is met on the last two rehearsals,
but a figure that the machine moves by more than its margin is not a design
margin: the row stays listed. ss_cold sample 15 converged through the transient
fallback again.

Drive strings at ss_cold
------------------------

The drive strings' cascode gate (ncd in the shift cell) is passed from NC by a
1/0.15 NMOS whose gate is SPEED. At ss_cold SPEED is 1.62 V and NC about 1.05 V,
so that switch is in subthreshold and ncd floats: its operating point moved from
1.04 V to 0.97 V when gmin went from 1e-12 to 1e-10, and the string step with it
by 2 %. In a transient it drifts by about 1.2 mV every 100 us, and the string step
with it. That made the fast-mode figures at ss_cold depend on how long the
bench had run: with the same codes, the worst residual of one sample read 4.80,
5.10, 5.22 and 5.65 mV as the DC states were made longer. The slow-mode pass,
where ncd is grounded, read the same in every run. The switch has since become a
transmission gate in the shift cell.
