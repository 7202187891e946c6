Comparator trim: what the gate switches and the varactors cost
================================================================

The comparator bench measures each sample's offset, runs the controller's search
with CALC high and measures the offset again. Four first versions of the trim left
far more than half a step, for four different reasons. All figures below are
schematic runs of comp bench variants.

NMOS gate switches were off. The folder outputs sit at 0.98 to 1.40 V, so an NMOS
switch with its gate at VDD has 0.6 V of gate drive before body effect. An LVT NMOS
of 2/0.15 measured 72 kohm at tt and 2 Mohm at ss_cold, a PMOS of 2/0.15 195 kohm
at ss_cold. Only the LVT PMOS conducts at every corner (8.8 kohm for 2/0.35 at
ss_cold), so the switches are LVT PMOS of 16/0.35.

A gate that kept a fixed switch while the other changed switches did not see the
same thing in both modes. With GP on an always-on switch and GN moved from a switch
on INN to one on INP, the pair's turn-on charge (the gates dipped 240 mV at tt for
4 um switches) ran through switches driven from different lines, and the threshold
under CALC sat 7 to 9 mV from the one in operation without mismatch. We now switch
both gates in both modes, each through one of two equal switches on one of two
buffered lines. With the switches replaced by equal resistors the two modes agreed
to the code, so what is left comes from the mismatch of the switches. It falls as
the switches widen (one sample at ss_cold: more than 9 mV apart at 6 um, 7 mV at
12 um, 2.7 mV at 24 um), and the input capacitance rises with them. With 16 um
switches a comparator input presents 86 fF at tt in reset, against 7 fF without
switches, and 8 um switches (49 fF) left a worst residual of 7.2 mV at ss_cold over
30 samples. The folders' settling with that load is still to be checked.

A single varactor was ten codes. An ideal 1 fF on X1 moved the threshold by 24 mV
at tt, and the smallest NMOS varactor switches about 0.5 fF. Each bit now switches
two varactors of different widths, one on each node, and only the difference acts.
The first such layout put bit 3 on X1 through an inverter so that every varactor was
on at code 1000. The node capacitance then jumped by about 3.6 fF between codes 7
and 8, and at ff_hot the threshold fell from code 7 to code 8. Driving every bit
the same way, with one pair always on and one always off for the balance, made the
codes monotonic at every corner.

The step follows the input pair's overdrive. The folders' common mode follows the
supply (0.98, 1.17 and 1.40 V at ss_cold, tt and ff_hot, a DC run of the folders
with the interpolator), and with the pair's threshold it makes the step about 3.5
times larger at ff_hot than at ss_cold. The earlier bench held 1.15 V at every
corner, which hid this. A weaker tail cut the ratio to about 2.5 but made the
decision at ss_cold 1 ns long, and LVT varactors changed nothing. The step is
therefore sized for the reach at ss_cold (about 1.4 mV a code there), and ff_hot
keeps the largest residual.

Tying the gates also shifts the threshold by about a third of a code against
operation, in the direction that ends the search one code high. The CALC varactor
pair was cut from half a code to a quarter, which centred the residual at every
corner.
