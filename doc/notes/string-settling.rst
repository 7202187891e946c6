Strings and folders: settling within the hold
=============================================

Every track returns the follower gates to VB, so every hold the two strings must
move by half the held difference, through about 1 kohm of string and 1.5 to 2 pF
of pair gates, taps and wire, and the folder outputs must follow through R_L of
5 kohm. The first converter at tt with the outer dummies (convert bench, every
trim at 1000, schematic) read codes 7 to 58 for levels 0 to 63.

Three changes of the earlier landing stay in the design. The folder outputs are
shorted while TRK is high. The clock generator delays the fine strobe and the end
of the hold by about 0.6 ns, so the fine strobe comes 3.75 ns into a 4.24 ns hold
at tt. The strings carry 600 uA with segments of 4/0.75 um.

What the end crossings were missing
-----------------------------------

The levels bench read the end crossings (boundaries 2 and 62) about 9 mV from
their taps at the fine strobe, and this was taken for settling. It was mostly a
static gain error. The bias loop sets the string step from the reference span
through a loop resistor of 384 segments over the ratio of the hold gain to the
replica followers' gain, and that ratio had been set to 0.86. The levels bench
reads it as 0.88 at tt, so the step was 2.2 % short and a crossing sat further
out the further it was from mid-scale (8.2, 3.5, 0.6, 4.8 and 8.5 mV at
boundaries 2, 18, 34, 50 and 62). With the loop resistor at 4 x 81.8 um the same
bench reads 0.03, 0.35, 0.03, 0.18 and 0.23 mV, and string_crossing is met at tt.

The settling itself was measured in a step run outside the benches: ideal
follower gates stepped by 160 mV into the real followers, strings, bias cell,
folders and comparators at tt. The loaded string alone took about 3.5 ns to
bring the end crossing (boundary 2) within 5 mV. With twice the current on half
the resistance it took about 2.1 ns, and an ideal 150 ohm source in place of the
follower was no faster, so the strings' own RC sets the time, not the follower.

Drive strings
-------------

Doubling the string current in both modes would cost 2.2 mW in slow mode, where
the limit leaves 0.2 mW. Each string now has an unloaded drive string beside it,
with the same segments, its own cascoded 24-unit sink and its top on tap 0. It
drives every fourth tap of the loaded string through a 2/0.15 transmission gate.
In slow mode the gates open and the drive sink's cascode gate is grounded, so the
drive strings carry nothing. The links carry no current at rest, so the step is
the current times a segment in both modes. A drive tap has almost no load, and
even 3 kohm links give a 0.1 pF tap a 0.3 ns time constant. The step run with
100, 300, 600 and 3000 ohm links took 2.3 to 2.5 ns, nearly as fast as the
doubled string, and the cell as drawn took about 2.5 ns. The follower carries
1.2 mA in fast mode, and its output sits about 50 mV lower.

Two bias lines had to follow. NS now carries 96 sink gates (about 5 pF) inside
the V/I loop, and with its one-unit diode the phase margin fell to 56 deg at tt,
so the NS diode has three units (70.5 deg at tt). NC sat the sinks at 0.18 V of
drain, at the edge of triode, and a hold step that kicked NC by 10 mV changed the
string current by 1.8 % for several nanoseconds. The NC diode is now 1/6 (0.26 V
of drain) with 2 pF of decoupling, which leaves about 0.6 % in the same step run.

What is left
------------

The folder outputs now lag the taps. In the step run, for an input at boundary 14
with the output equalized during track, folder 3's output was still 0.65 LSB from
its final value at the fine strobe while the taps were within 0.1 LSB. The output
node carries about 230 fF (seven pair drains, the bleeds, the equalizer and the
interpolator) on 3.7 kohm, a time constant of 0.85 ns, behind the taps' own
0.45 ns. Every hold the input sweeps from mid-scale, so each folder output swings
through its folds and carries the last swing into the decision, and codes read
toward mid-scale. Bleeds of 1/0.5 instead of 2/1 brought the lag to 0.58 LSB, and
R_L of 3.5 kohm with them to 0.45 LSB, because the gain falls with R_L. Neither is
in the design. The folder outputs need about half the capacitance, or the
followers must not return to VB every track.
