Strings: sink output conductance and the cascoded NS line
=========================================================

A DC run of the strings with the followers replaced by ideal sources showed the
string step moving by 2.8 % as the input swept its range. Each string's NS sink
(18 units of 5/1) saw its drain follow OP or ON, and its output conductance made
the P and N steps part, which is a gain error of about 1 % (0.3 LSB at the end
crossings). The string sinks and the two loop sinks of the bias cell are now
cascoded from a new line NC, so all of them see a drain of about 0.2 V.

The loop then ran its NS diode at a drain of 0.78 V against the sinks' 0.2 V, so
the sinks carried 9 % less than the diode for the same gate, the loop raised the
mirror current to make up for it, and every current taken from pmir (NU, the VB
level, NC) ran 9 % high. VB rose by 80 mV and the followers lost gain. The NS
diode is now cascoded too.
