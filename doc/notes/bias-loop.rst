Bias: V/I loop start-up and replica drain voltage
=================================================

With no loop current the replica followers' sources float up to about 1.6 V. The
OTA's PMOS input pair then has no headroom and turns off, which is a stable zero
state: the start-up transient ended with NS at 0.09 V. A pull-down on the PMOS
mirror diode, enabled while NS is low and released by NS itself, now starts the
loop (start-up about 1.3 us after the supply ramp at tt).

The replicas first had their drains at VDD. The short native followers lose
gain at low drain-source voltage, and the th followers run at 0.3 to 0.4 V while
the replicas ran at 0.7 to 1.1 V. The replicas' gain was about 2.5 % higher, so
the string step was too large and the end crossings were 15 to 30 mV off. The
replica drains now sit on a node held about 0.28 V below VDD by twice the loop
current in a loop-poly resistor, which brought the end crossings within a few mV.
