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

Drive strings at ss_cold
------------------------

The drive strings' cascode gate (ncd in the shift cell) is passed from NC by a
1/0.15 NMOS whose gate is SPEED. At ss_cold SPEED is 1.62 V and NC about 1.05 V,
so that switch is in subthreshold and ncd floats: its operating point moved from
1.04 V to 0.97 V when gmin went from 1e-12 to 1e-10, and the string step with it
by 2 %. In a transient it drifts by about 1.2 mV every 100 us, and the string step
with it. That makes the fast-mode figures at ss_cold depend on how long the
bench has run: with the same codes, the worst residual of one sample read 4.80,
5.10, 5.22 and 5.65 mV as the DC states were made longer. The slow-mode pass,
where ncd is grounded, read the same in every run. It is left for the shift cell.
