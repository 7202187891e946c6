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
        OUTN                                             OUTP = TP[n], OUTN = TN[n] for the SEL[n] high
th      INP INN TRK TRKE VB OP ON                        OP, ON are the follower sources; the strings
                                                         are their load
shift   OP ON, taps P0 to P68 in steps of 4, P14 P18     two strings of 68 half-LSB segments, each to
        P34 P50 P54, the same N taps, NS                 an NS sink
ladder  VREFP VREFN TP[15:0]                             TP[n] is tap 2 + 4n of 64, counted from VREFN
fold    GP[4:0] GN[4:0] OUTP OUTN TRIM[15:0] DEC SPEED   pair j has gates GP[j], GN[j] and the code
        NT NU NL                                         TRIM[4j+3:4j]
interp  F[7:0] Y[31:0]                                   F[2f] = OUTP of folder f, F[2f+1] = OUTN
comp    INP INN STB Q QB                                 Q high when INP > INN at the rising STB
bias    VREFP VREFN IBIAS SPEED NS NT NU NL VB
clkgen  CLK TRK TRKE STBF STBC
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
NT    nfet_01v8, W = 2 um, L = 1 um     5 uA        1.25 uA     IBIAS
NU    nfet_01v8, W = 1 um, L = 4 um     1 uA        0.25 uA     V/I loop (reference span)
NL    pfet_01v8, W = 2 um, L = 1 um     5 uA        1.25 uA     IBIAS
VB    follower-side plate level         about 1.0 V             bias cell, low impedance
===== ================================= =========== =========== =========================

SPEED high is fast mode (160 MS/s), SPEED low slow mode (40 MS/s). It is
static.

String taps
-----------

Tap P_i of the positive string sits i half-LSB segments (6.25 mV each, times
the sample-and-hold gain) below OP, and N_i likewise below ON. A pair on
P_i and N_(68-i) crosses at boundary k = i - 2.

====== ======================================== ===================== ==================
Folder Trimmed pairs j = 0..3 (GP[j], GN[j])    Fifth pair (GP4, GN4) Crossings (k)
====== ======================================== ===================== ==================
0      P(4 + 16j), N(64 - 16j)                  P68, N0               2 18 34 50 (66)
1      P(8 + 16j), N(60 - 16j)                  P54, P14              6 22 38 54
2      P(12 + 16j), N(56 - 16j)                 N54, N14              10 26 42 58
3      P(16 + 16j), N(52 - 16j)                 N68, P0               14 30 46 62 (-2)
====== ======================================== ===================== ==================

The fifth pairs of folders 1 and 2 sit on two taps of one string 250 mV
apart, so they carry a constant current. The coarse comparators read
(P18, N50), (P34, N34) and (P50, N18), which are boundaries 16, 32 and 48.

Sign conventions
----------------

Inside fold, pair j steers its current so that the folder output
OUTP - OUTN rises with GP[j] - GN[j] for even j (0, 2, 4) and falls for odd j.
A folder's output is therefore negative below its first crossing and
alternates at each one. Crossing n (k = 2 + 4n) is pair j = n div 4 of folder
f = n mod 4, and its trim code is TRIM[4n+3:4n] of the controller.

A higher trim code moves that pair's crossing to a higher input, by one step
(about 2.38 mV at the pair's input) a code. DEC high moves every
crossing down by half a step. The reach is about (c - 7.5) steps from the
balanced point between codes 7 and 8.

The interpolator places fine comparator r (r = 0..15) at boundaries
k = r (mod 16). Comparator r = 2 + 4f sits on folder f itself. Between
folders f and f + 1 the taps at 1/4, 1/2 and 3/4 serve comparators
2 + 4f + 1, + 2 and + 3; between folder 3 and the inverted folder 0
(OUTP3 to OUTN0 and OUTN3 to OUTP0) they serve comparators 15, 0 and 1.
Y[2r] and Y[2r+1] are the positive and negative inputs of comparator r.
Below the range (k < -2) comparators 14, 15, 0 and 1 read one and the others
zero, and comparator r toggles at every boundary k = r (mod 16) from -2 to 66.
From boundary 2 upwards the ones therefore fill from comparator 2 through one
fold and empty from comparator 2 through the next.

Clock phases
------------

The bench clock has a 50 % duty cycle. Hold starts at the rising edge of CLK
and lasts until 375 ps after its falling edge (3.5 ns of the 6.25 ns period in
fast mode). TRKE falls first, opening the follower-side switches, and TRK
follows. STBC strobes the coarse comparators about 1.2 ns into the hold, and
STBF the fine ones at the falling edge of CLK, so the fine decision is made
before tracking resumes. Each strobe is high while its comparators evaluate
and low while they reset; the SR latches hold the result across the reset,
and the controller registers them at the next rising edge of CLK.
