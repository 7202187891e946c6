# suwfold

suwfold is a 6-bit folding-interpolating ADC macro on SKY130 for the baseband of a
software-defined radio receiver. It converts a ±400 mV differential input (12.5 mV LSB)
at 160 MS/s, or at 40 MS/s with lower power when the static SPEED pin is low. Every
folding pair carries a 4-bit trim DAC that unbalances its split tail, and a foreground
calibration searches each pair's code after reset. Clock, references (VREFP = 1.1 V,
VREFN = 0.7 V) and a 10 µA bias current come from outside the macro.

Every analog block is hand-written SPICE on the kit's devices (`cells/`), and the
calibration controller with the encoder is one SystemVerilog block (`rtl/adc_ctrl.sv`)
that runs in the transistor benches through ngspice's d_cosim with Icarus.

```
 INP,INN ─► mux ─► S/H (bottom-plate TG) ─► native followers ─► OP,ON ─► strings ─┬─► 4 × fold ─► interp ×4 ─► 16 comp ─┐
             ▲                                                                    └─► 3 coarse comp ───────────────────────┤
 VREFP,VREFN ─► ladder ── 16 calibration taps ┘                                                                           ▼
 IBIAS, SPEED ─► bias (V/I loop through replica followers) ─► string, tail and trim currents, VB       adc_ctrl: calibration,
 CLK ─► clkgen ─► TRK, TRKE, fine and coarse strobes                                                encoder, alignment ─► DOUT[5:0]
```

The design is described in [doc/cells.rst](doc/cells.rst) (ports, bias lines, taps and
sign conventions) and [doc/design_review.rst](doc/design_review.rst) (the plan's review
and what covers each finding). Design failures met on the way are under `doc/notes/`.

## Results

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Running it

The main job converts a 64-level staircase at the typical corner on transistors:

    make convert

The tests of the measurement code:

    make test

`make powerup` runs the supply ramp with calibration at the published reset wait
(slow and cold, about 1.5 hours), which is too long for CI.

## Tools

The project needs ngspice 45 with d_cosim and the ivlng library, Icarus Verilog 13,
Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the project's machines. `signoff run
signoff/adc.toml` judges every locked row of the specification over its corners and
mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.
