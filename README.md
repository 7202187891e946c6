# suwfold

suwfold is a 6-bit folding-interpolating ADC macro on SKY130 for the baseband of a
software-defined radio receiver. It converts a ±400 mV differential input (12.5 mV LSB)
at 160 MS/s, or at 40 MS/s with lower power when the static SPEED pin is low. Every
folding pair carries a 4-bit trim DAC that unbalances its split tail, and every fine
comparator a 4-bit offset trim. A foreground calibration of 99 clock cycles after
reset first trims the sixteen comparators at once and then searches each pair's code. Clock, references (VREFP = 1.1 V,
VREFN = 0.7 V) and a 10 µA bias current come from outside the macro.

Every analog block is hand-written SPICE on the kit's devices (`cells/`), and the
calibration controller with the encoder is one SystemVerilog block (`rtl/adc_ctrl.sv`)
that runs in the transistor benches through ngspice's d_cosim with Icarus.

```
 INP,INN ─► mux ─► S/H (bottom-plate TG) ─► native followers ─► OP,ON ─► strings ─┬─► 4 × fold ─► interp ×4 ─► 16 comp ─┐
             ▲                                                   (92 segments)    ├─► 3 coarse comp ───────────────────────┤
 VREFP,VREFN ─► ladder ── 16 calibration taps ┘                                   └─► 2 range comp ────────────────────────┤
 IBIAS, SPEED ─► bias (V/I loop through replica followers) ─► string, tail and trim currents, VB       adc_ctrl: calibration,    ▼
 CLK ─► clkgen ─► TRK, TRKE, EQ, fine and coarse strobes                                            encoder, alignment ─► DOUT[5:0]
```

The design is described in [doc/cells.rst](doc/cells.rst) (ports, bias lines, taps and
sign conventions) and [doc/design_review.rst](doc/design_review.rst) (the plan's review
and what covers each finding). Design failures met on the way are under `doc/notes/`.

## Results

Every figure below is from the schematic (no layout is drawn yet) and none from the
model, which is not built yet. The figures marked CI come from `signoff run
signoff/adc.toml` in a rehearsal of CI (`.ci/run` on a fresh clone of this landing);
the others come from single runs of the named bench while working, which the
table says.

RESULTS_TABLE

The converter benches feed VREFP and VREFN through 2 ohm each. The ladder draws
about 0.31 mA, so the span at the pins is within 0.3 % of 400 mV, and the
converter's full scale is VREFP - VREFN at its pins. A reference source of more
than 2 ohm a pin shrinks the span by 0.16 % an ohm. RST_N must stay low for
2.5 us after the supply is up and for 1 us after SPEED changes, and the clock must
be a 50 % clock: the folders' settling window is its high phase less about 1.2 ns.

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Running it

The main job converts a 64-level staircase at the typical corner on transistors:

    make convert

The tests of the measurement code:

    make test

Two transistor runs are too long for CI: `make stair CORNER=tt` (calibration and
both staircases) and `make powerup` (supply ramp, calibration at the published
reset wait). `make cost` prints the CPU seconds a simulated microsecond of the
whole converter in each mode. See doc/runs.rst.

## Tools

The project needs ngspice 45 with d_cosim and the ivlng library, Icarus Verilog 13,
Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the project's machines. `signoff run
signoff/adc.toml` judges every locked row of the specification over its corners and
mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.
