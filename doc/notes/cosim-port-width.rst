Controller ports wider than 32 bits under d_cosim
=================================================

With the controller packed into one 89-bit output vector, the converter deck hung
in its first nanosecond with ngspice at full load. Bisection found that ivlng
(Icarus under d_cosim) hangs as soon as an output port wider than 64 bits
changes, and that a 64-bit port comes out with its two 32-bit words exchanged.

Fix: the d_cosim wrapper passes ports of at most 32 bits, with the 64 trim bits
in two halves. The first and last bits of each port were checked against a
counter and a shift register before the wrapper was used in the converter.
The bit order inside a bracketed d_cosim port list is highest bit first.
