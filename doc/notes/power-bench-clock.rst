Power bench: the slow clock was never applied
=============================================

The power bench switches to slow mode with ``alter`` on the clock source's pulse
vector. That vector held ``$&v(avdd)[0]``, which ngspice rejected with "alter: too
many args." and a warning only, so the slow-mode figure was measured with SPEED low
but the clock still at 160 MHz. A run with a separate supply for each cell showed it:
the comparators and the clock generator drew the same current in both modes. The
supply level now goes through a variable first, and the slow run is clocked at
40 MHz.
