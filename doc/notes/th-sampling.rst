Track-and-hold: VB switches and hold-phase charge
=================================================

The first th netlist tied the wells of the PMOS VB switches to VDD. With VB near
1 V the body effect left each switch near 4 kohm, so the follower gates were still
well short of VB at the end of the track. Every sample then carried part of the
previous one, and the th bench read a gain of 0.4 to 0.7 depending on the history.
We tied each switch's well to VB and used 60/0.35 LVT devices. The gate plates only
swing 0.2 V around VB, so the well diodes stay off.

The larger switches then loaded the trkeb inverter, and trkeb rose so slowly that
the VB switches were still half on when TRK fell. The sample was no longer taken at
the TRKE edge, and linearity at ss_cold went to tens of mV. Inverters of 6/0.15 and
12/0.15 restored edges under 100 ps (linearity 1.4 mV at tt, 2.1 mV at ss_cold).

The charge that the input and VB switches release at the end of the track lifts
both follower gates about 0.1 to 0.15 V above VB in hold. It is common mode, because
the plate short merges the two plates' charge, but every track returns about 25 uA
on average to VB. A native NMOS follower for VB could not sink it, and VB drifted
up by 0.15 V. VB is now driven by a PMOS follower, and VB is set near 1.0 V so
that the gates sit near 1.1 V in hold. An NMOS added across each VB switch made the
net charge negative, which the PMOS follower cannot source, so it was removed.

Later, two plate capacitors of about 27 fF, driven by a copy of TRK delayed by two
inverters, took most of that charge back off the shorted plates, and VB was raised
to 1.14 V at tt to keep the gates' hold level (doc/notes, strings and folders
settling). The gates now sit about 70 mV below VB in hold in the levels bench, so
VB's 10 uA source supplies the charge that each track draws.
