Cost of the whole-converter runs
================================

``make cost`` runs the cost bench (``benches/cost.sp``) at tt: the converter with
every trim at 1000 converts 16 levels at 160 MS/s, SPEED falls, it waits ten
slow cycles, and it converts six levels at 40 MS/s. At each of those marks the
deck reads the solver's own time and time points, and the post prints CPU
seconds a simulated microsecond for the fast stretch, the wait and the slow
stretch. Each cycle costs about the same in either mode, because the clock
edges, the comparators' regeneration and the bridged logic set the time steps:
about 200 accepted points a cycle at 160 MS/s and about 225 at 40 MS/s.

Every figure below is from the schematic, one cost run a variant at tt, with
five to eight other simulations sharing the machine's eight cores, so the
seconds are high by perhaps a fifth against an idle machine and only their
ratios should be compared.

================================= ========= ========= ========= ========================
Variant                           fast      wait      slow      codes
                                  CPU-s/us  CPU-s/us  CPU-s/us
================================= ========= ========= ========= ========================
as landed, time step under 0.2 ns 2129      753       692       4 of 16 fast wrong,
                                                                level 44 read 54 in slow
time step under 1 ns              2143      620       546       4 of 16 fast wrong
no step limit                     2134      613       551       4 of 16 fast wrong
device bypass                     2031      489       610       every fast code 0
with the comparators' trim, the   2343      774       662
new mux and 450 uA strings
================================= ========= ========= ========= ========================

A larger maximum step saves about a fifth of the wait and of the slow
staircase and nothing in fast mode, where the events of each cycle already hold
the step under 0.2 ns. It was not kept: a whole convert run with the 1 ns limit
read levels 3 and 8 one code differently from the run with 0.2 ns (19 against
21 wrong samples of 68), and a change of step control must give identical codes
on a whole convert run. Device bypass breaks the comparators' latches.

At these rates a stair run (167 fast cycles, the 1 us wait, 67 slow cycles)
costs about 4100 CPU-s, about 69 CPU-minutes, against the 40 that would let six
of them join CI. The one stair run made since, on the converter of the last row
with 186 fast cycles, took 52 CPU-minutes on a less loaded machine (doc/runs.rst). The cycle itself has to get cheaper, and that means fewer
devices: the kit's FETs bring five internal nodes each, and the core has about
1,560 FET instances (600 in the four folders, 483 in the 21 comparators, 236
in the mux, 104 in the strings' cell, 80 in the clock generator).

The mux now has 108. Its tap switches' PMOS wells sit at VDD instead of being
switched between the tap and VDD (neither side of a tap switch rises above
VDD), and SEL drives the tap switches through one inverter instead of a NAND
with CAL, since the controller holds SEL low outside calibration. In the
levels bench at tt the calibration path's crossing error at the end taps rose
from 3.01 to 3.28 mV (crossing 0) and from 2.61 to 2.88 mV (crossing 15), and
the mux rows stay met. The drive strings' segments are merged between their
links (46 resistors instead of 184). The comparators' offset trim adds 23
FETs to each of the 21 comparators, 483 in all, and the clock generator lost
21, so the core now has about 1,890 FET instances, a fifth more than before.

A looser relative tolerance was tried next, on the converter with the slow-mode R_s
six times the fast one. Two cost runs at tt were made side by side on a machine
with three to five other simulations:

============================ ========= ========= ========= ============================
Variant                      fast      wait      slow      codes wrong
                             CPU-s/us  CPU-s/us  CPU-s/us  (16 fast, 6 slow)
============================ ========= ========= ========= ============================
reltol 1e-3 (as landed)      1461      596       531       12 fast, 3 slow
reltol 2e-3                  1027      499       472       12 fast, 4 slow
============================ ========= ========= ========= ============================

It saved 30 % of the fast stretch, but one slow-mode code moved on this short run
already, so it was not kept and no convert run was made with it.
