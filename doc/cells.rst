Cells and their interfaces
==========================

The converter is built from nine leaf cells in ``cells/`` and one parent,
``core``. This page fixes the ports, the bias lines that cross between cells,
the string taps that each amplifier uses and the sign conventions that the
controller relies on. Every cell ends its port list with ``VDD VSS``.

Signal levels
-------------

The bench supplies VREFP = 1.1 V and VREFN = 0.7 V, so the reference span is
400 mV and one LSB is 12.5 mV of differential input. IBIAS is 10 uA pushed
into the bias cell. Input common mode is 0.9 V. A code boundary k (k = 1 to 63)
sits at a differential input of (k - 32) x 12.5 mV, and code c is read for an
input between boundaries c and c + 1.

Ports
-----

======= ================================================ =============================================
Cell    Ports (then VDD VSS)                             Notes
======= ================================================ =============================================
mux     INP INN TP[15:0] TN[15:0] CAL SEL[15:0] OUTP     CAL low: OUTP = INP, OUTN = INN. CAL high:
        OUTN                                             OUTP = TP[n], OUTN = TN[n] for the SEL[n] high;
                                                         SEL must be all low while CAL is low
th      INP INN TRK TRKE VB OP ON                        OP, ON are the follower sources; the strings
                                                         are their load
shift   OP ON, taps P0 to P92 in steps of 4, P30 P46     two strings of 92 half-LSB segments, each to
        P62, the same N taps, NS NC SPEED                a cascoded NS sink of 450 uA; SPEED high adds
                                                         an unloaded drive string beside each
ladder  VREFP VREFN TP[15:0]                             TP[n] is tap 2 + 4n of 64, counted from VREFN
fold    GP[6:0] GN[6:0] OUTP OUTN TRIM[15:0] DEC SPEED   trimmed pair j (0 to 3) has gates GP[j],
        EQ NT NU NL                                      GN[j] and the code TRIM[4j+3:4j]; EQ high
                                                         shorts OUTP to OUTN (clkgen's EQ in core)
interp  F[7:0] Y[31:0] SPEED                             F[2f] = OUTP of folder f, F[2f+1] = OUTN;
                                                         segments 10 kohm fast, 40 kohm slow
comp    INP INN STB CT[3:0] CALC Q QB                    Q high when INP > INN at the rising STB;
                                                         CT is the offset trim code, CALC high ties
                                                         both gates to INP
bias    VREFP VREFN IBIAS SPEED NS NC NT NU NL VB        LOOPO is the V/I loop's OTA output and LOOPI
        LOOPO LOOPI                                      the mirror gate; core joins them, the
                                                         stability bench opens them
clkgen  CLK SPEED CALC TRK TRKE STBF STBC EQ             CALC high holds EQ high
======= ================================================ =============================================

Vectors are written out bit by bit in SPICE, highest bit first (``SEL15 ...
SEL0``). The ladder brings out only its sixteen distinct taps, because the
negative tap of crossing n is tap 62 - 4n, which is TP[15 - n]. The parent
cell connects the mux's TN[n] to TP[15 - n].

Bias lines
----------

Each line is the gate of a diode-connected unit device in the bias cell.
A consumer mirrors it with units of the same type, width and length, as
separate instances wherever two currents must mismatch independently.

===== ================================= =========== =========== =========================
Line  Unit device                       Fast        Slow        Source
===== ================================= =========== =========== =========================
NS    nfet_01v8, W = 5 um, L = 1 um     25 uA       25 uA       V/I loop (reference span)
NC    cascode gate of the NS sinks      1.05 V      1.05 V      V/I loop (reference span)
NT    nfet_01v8, W = 8 um, L = 4 um     5 uA        1.25 uA     IBIAS
NU    nfet_01v8, W = 1 um, L = 4 um     1 uA        0.25 uA     V/I loop (reference span)
NL    pfet_01v8, W = 2 um, L = 1 um     5 uA        1.25 uA     IBIAS
VB    follower-side plate level         1.25 V      1.25 V      bias cell, low impedance
===== ================================= =========== =========== =========================

SPEED high is fast mode (160 MS/s), SPEED low slow mode (40 MS/s). It is
static.

String taps
-----------

Tap P_i of the positive string sits i half-LSB segments (6.25 mV each, times
the sample-and-hold gain) below OP, and N_i likewise below ON. A pair on
P_i and N_(92-i) crosses at boundary k = i - 14, so the strings reach from
k = -14 to 78.

====== ============================ ================== ==================== ================
Folder Trimmed pairs j = 0..3       Outer dummies      Centring (GP6, GN6)  Crossings (k)
       (GP[j], GN[j])               (GP4/GN4, GP5/GN5)
====== ============================ ================== ==================== ================
0      P(16 + 16j), N(76 - 16j)     P0/N92, P80/N12    P0, N0               2 18 34 50
1      P(20 + 16j), N(72 - 16j)     P4/N88, P84/N8     P0, N0               6 22 38 54
2      P(24 + 16j), N(68 - 16j)     P8/N84, P88/N4     P0, N0               10 26 42 58
3      P(28 + 16j), N(64 - 16j)     P12/N80, P92/N0    P0, N0               14 30 46 62
====== ============================ ================== ==================== ================

The outer dummies cross one pair spacing beyond each folder's end pairs (k =
-14 + 4f and 66 + 4f), so every trimmed pair has a neighbour on each side.
Folder 3's lower dummy (k = -2) and folder 0's upper dummy (k = 66) are also
the neighbours of the end interpolations. The centring current is split into
two halves on the top taps of the two strings. The coarse comparators read
(P30, N62), (P46, N46) and (P62, N30), which are boundaries 16, 32 and 48, and
two range comparators read (P80, N12) and (P12, N80), boundaries 66 and -2.

Sign conventions
----------------

Inside fold, pair j steers its current so that the folder output
OUTP - OUTN rises with GP[j] - GN[j] for j = 0, 2 and the upper dummy 5, and
falls for j = 1, 3 and the lower dummy 4.
A folder's output is therefore negative below its first crossing and
alternates at each one. Crossing n (k = 2 + 4n) is pair j = n div 4 of folder
f = n mod 4, and its trim code is TRIM[4n+3:4n] of the controller.

A higher trim code moves that pair's crossing to a higher input, by one step a
code. A chopped step servo that sets the unit current (NU) is meant to hold that
step at about 2.38 mV at the pair's input. The servo is not in the core yet, and
without it the step is larger (trim_step in the README, listed in
signoff/pending). DEC high moves every crossing down by half a step. The reach is
about (c - 7.5) steps from the balanced point between codes 7 and 8.

The interpolator places fine comparator r (r = 0..15) at boundaries
k = r (mod 16). Comparator r = 2 + 4f sits on folder f itself. Between
folders f and f + 1 the taps at 1/4, 1/2 and 3/4 serve comparators
2 + 4f + 1, + 2 and + 3; between folder 3 and the inverted folder 0
(OUTP3 to OUTN0 and OUTN3 to OUTP0) they serve comparators 15, 0 and 1.
Y[2r] and Y[2r+1] are the positive and negative inputs of comparator r.
Comparator r toggles at every boundary k = r (mod 16) that the folders reach,
from about -14 to 78, so the fine position repeats beyond the range, which is
why the range comparators exist. Just below boundary 2 comparators 14, 15, 0
and 1 read one and the others zero. From boundary 2 upwards the ones fill from
comparator 2 through one fold and empty from comparator 2 through the next.

The interpolation segments are 10 kohm in fast mode and 40 kohm in slow mode, so
that they scale with R_L (5 and 20 kohm). A folder output of the ring, driven
through R_L and tied to its two neighbours through four segments, keeps
1/(1 + 2 (R_L/R_chain)(1 - cos 45 deg)) of the fold fundamental, about 0.93 in
both modes (0.77 in slow mode before the segments scaled). The fast-mode switch
adds 0.7 to 1.5 kohm to each segment alike, which leaves the taps at exact
quarters and moves the fraction by under 1 %.

Clock phases
------------

The bench clock has a 50 % duty cycle. Hold starts at the rising edge of CLK
and ends a fixed delay after the fine strobe. TRKE falls first, opening the
follower-side switches, and TRK follows about 0.1 ns later. Inside the th cell the
input switches and the plate short follow a NOR of TRKE and a copy of TRK two
stages late, so the plates stop tracking about 0.3 ns after TRK, once the VB
switches are off, and start again with TRKE.

The strobe is set by one short delay. KA is CK delayed through poly and gate
capacitance, and SPEED low makes its poly four times longer. KA rises about 0.2 ns
into the hold (0.7 ns in slow mode), and its fall, the same delay after the
falling edge of CLK, raises STBF. STBF stays high until the next rising edge, and
the comparators reset while EQ shorts their inputs. Their latches hold the
result, and the controller registers it at that rising edge.

EQ, which shorts the folder outputs through the track, is released by KE, KA
delayed through a second poly RC of about 1.1 ns (3 ns in slow mode), once the
strings have come close to their taps. The settling window from EQ's release to
the fine strobe is therefore the clock's high phase less that delay, and it
moves with the clock's duty cycle. A third delay, ZB, follows KA by about 0.7 ns
(1.4 ns in slow mode), mostly poly RC because the comparators regenerate slowest
at ff_hot, where inverters are fastest. ZB ends the hold, so tracking resumes
once a comparator fed with 1 mV has resolved. STBC is ZB and KE, so the coarse
and range comparators decide when EQ is released and reset when the hold ends.
CALC high holds EQ high, for the comparators' own trim.

====================== ============ ============ ============ =================
Figure (clkgen bench)  tt           ss_cold      ff_hot       own row
====================== ============ ============ ============ =================
hold, 160 MS/s         4.42 ns      4.79 ns      4.32 ns      3.9 to 5.0 ns
track, 160 MS/s        1.83 ns      1.46 ns      1.93 ns      at least 1.2 ns
window, 160 MS/s       2.20 ns      1.83 ns      2.34 ns      at least 1.8 ns
window, 40 MS/s        9.41 ns      8.06 ns      9.81 ns      at least 7.2 ns
decision margin fast   0.45 ns      0.40 ns      0.10 ns      above 0
decision margin slow   1.44 ns      1.47 ns      1.07 ns      above 0
====================== ============ ============ ============ =================

All times are from the schematic without mismatch (clkgen bench at each corner).

The controller's COARSE[2:0] is the thermometer of boundaries 16, 32 and 48,
COARSE[3] is high above boundary 66 and COARSE[4] above boundary -2. Inputs
past either range comparator read 63 or 0.

Comparator trim
---------------

Every comparator carries a 4-bit offset trim that draws no static current. Each
bit drives a pair of NMOS varactors, one on each integrating node (X1 and X2),
whose gates sit on the node and whose sources and drains sit on the bit's line. A
line at VSS inverts the channel and a line at VDD leaves it off. The varactor on
X2 is the wider one, by 0.4 um for a code, so a bit moves the balance between the
nodes by about 0.35 fF a code. A single varactor of the smallest size would be
about ten codes. A higher code turns varactors off, slows X1 against X2 and raises
the threshold. A pair that is always on and one that is always off mirror the
bits at code 1000, so the balance there does not depend on the off-state
capacitance.

While CALC is high, both gates are switched to INP and the CALC varactor pair
moves the threshold down, so that the search ends on the nearest code. Each gate
reaches its input through one of two equal PMOS switches, one set driven for
normal operation and one for CALC, so both modes see the same kind of path. A
mismatch between the two sets still turns the input pair's turn-on charge into a
difference between the two modes, and that is most of what the trim leaves.

A trim step scales with the input pair's overdrive, which follows the folders'
common mode (about 0.98, 1.17 and 1.40 V at ss_cold, tt and ff_hot). The comp
bench gives, with 30 mismatch samples (schematic):

=================================== =========== =========== ===========
Figure                              tt          ss_cold     ff_hot
=================================== =========== =========== ===========
trim step, without mismatch         3.16 mV     1.39 mV     4.81 mV
offset before trim, sigma           4.73 mV     3.34 mV     6.01 mV
offset after trim, mean             -0.06 mV    -0.09 mV    0.59 mV
offset after trim, sigma            1.02 mV     0.92 mV     1.49 mV
offset after trim, worst sample     1.82 mV     2.29 mV     3.42 mV
decision time for 1 mV              415-443 ps  728-822 ps  318-339 ps
kickback on 5 kohm                  11-14 mV    7-10 mV     16-20 mV
input capacitance in reset          86 fF       78 fF       87 fF
=================================== =========== =========== ===========

The trim's reach from code 1000 is -22.8 to +24.6 mV at tt and about 10.5 mV
either way at ss_cold, which is three times the offset sigma there. The input
capacitance is almost all switch channel (the comparator without switches had
7 fF in reset), and the folders' settling has not been checked with it. Narrower
switches leave more mismatch between the two modes: with 8 um switches (49 fF)
the offset after trim at ss_cold had a sigma of 2.5 mV and a worst sample of
7.2 mV.

The bench refers the offsets to the converter's input at 10.4 mV per LSB, which
is what an interpolated comparator sees at the fine strobe at tt (Design review
of the plan, Review of the converter at typical, R25), at every corner. The
coarse and range comparators keep code 1000 with CALC low.

Calibration sequence
--------------------

The controller counts its cycles from the first rising edge of CLK after RST_N
rises. DONE rises on edge 99.

========== ================================================================
Edges      Action
========== ================================================================
1          CALC rises. Every pair and comparator code is 1000, crossing 0 is
           selected, DEC is high
2          settling
3 to 6     one decision a cycle on all sixteen FINE bits, comparator bits 3
           to 0; CALC falls on edge 6
7 to 74    first pass over crossings 0 to 15: one wait cycle, then bits 3 to
           1 (crossings 0 to 11) or bits 3 to 0 (crossings 12 to 15)
75 to 98   second pass over crossings 0 to 11: one wait cycle, then bit 0.
           CAL and DEC fall on edge 98 and the mux returns to the input
99         DONE rises, the hold from this edge on holds the input
========== ================================================================

A decision keeps its bit when FINE is high, and for a pair whose output falls
through the crossing (pairs 1 and 3) when FINE is low. Crossings 12 to 15 have
no neighbour trimmed after them, so they take all four bits in the first pass.
The comparator codes leave on CTRIM[4r+3:4r] for comparator r. While CALC is
high, clkgen holds EQ, so each comparator sees the folders' own common mode.
