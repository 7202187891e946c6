Folding amplifier: mid-code offset of the DEC leg
=================================================

The DEC leg (2 NU units) sat on the N-side half tail whenever DEC was low, so in
conversion a code c sat (c - 7.25) steps from balance and the reset code 1000 put
every trimmed crossing 0.75 of a step (about 0.15 LSB) to one side. A fixed 2-unit
leg on the P side now balances it. Code c sits (c - 7.5) steps from balance in
conversion, which puts the balanced point at Vmid = (V7 + V8)/2 as the trim rows
assume, and each decision still compares half a step below the trial code.
