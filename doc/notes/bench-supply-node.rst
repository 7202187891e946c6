Supply node renamed by the parameter vdd
========================================

The first converter run showed every block dead: the clock generator's outputs
sat at 0.79 V, the bias lines near ground and the supply drew no current. The
flattened netlist had a node literally named ``{vdd}``. ngspice puts the value of
a parameter in place of a node token of the same name on an instance line that
is continued with ``+``, and the core's instance in the bench is such a line. The
bench's supply node therefore never reached the core.

Fix: the converter benches name their supply node ``avdd``. Short instance lines,
as in the block benches, are not affected.
