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
             ▲                                                   (92 segments)    ├─► 3 coarse comp ───────────────────────┤
 VREFP,VREFN ─► ladder ── 16 calibration taps ┘                                   └─► 2 range comp ────────────────────────┤
 IBIAS, SPEED ─► bias (V/I loop through replica followers) ─► string, tail and trim currents, VB       adc_ctrl: calibration,    ▼
 CLK ─► clkgen ─► TRK, TRKE, fine and coarse strobes                                                encoder, alignment ─► DOUT[5:0]
```

The design is described in [doc/cells.rst](doc/cells.rst) (ports, bias lines, taps and
sign conventions) and [doc/design_review.rst](doc/design_review.rst) (the plan's review
and what covers each finding). Design failures met on the way are under `doc/notes/`.

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from
`signoff run signoff/adc.toml` in CI on 2026-12-20 unless the last column names
another run. No figure comes from the model, which is not built yet.

| Row | Figure (tt / ss_cold / ff_hot) | Limit | Met | Run |
|---|---|---|---|---|
| convert_typical | 37 code errors of 68 samples (tt only) | 0 | no | convert bench |
| trim_range | 11.5 / 10.9 / 13.0 mV | ≥ 17 mV | no | trim bench, worse mode |
| trim_step | 2.28 / 1.96 / 3.41 mV | ≤ 2.5 mV | at tt, ss_cold | trim bench, worse mode |
| fold_residual | 2.9 / 2.2 / 8.5 mV | ≤ 3 mV | at tt, ss_cold | foldcal bench, worst of 30 samples |
| fold_pretrim (stretch) | 15.1 / 13.7 / 29.0 mV | ≤ 17 mV | | foldcal bench, worst of 30 samples |
| power_fast | 5.99 mW (tt only) | ≤ 11 mW | yes | power bench |
| power_slow | 3.56 mW (tt only) | ≤ 4 mW | yes | power bench |
| bias_stability | 71.0 / 70.9 / 72.0 deg | ≥ 60 deg | yes | bias bench |
| cal_cycles and the staircase rows | not run in CI | | no | see doc/runs.rst |
| model, logic and flow rows | not built | | no | |

Rows of the design review's own cases:

| Row | Figure (tt / ss_cold / ff_hot) | Limit | Run |
|---|---|---|---|
| reset_wait (bias start-up) | 1303 / 2120 / 1163 ns | ≤ 2500 ns | bias bench |
| speed_wait (bias after SPEED falls) | 226 / 202 / 282 ns | ≤ 400 ns | bias bench |
| mux_off_input (tap error, inputs at 0 V) | 0.003 / 0.003 / 0.35 mV | ≤ 1 mV | levels bench |
| string_crossing | 1.5 / 3.2 / 13.0 mV | ≤ 3 mV | levels bench |
| hold_linearity | 1.4 / 2.1 / 5.1 mV | ≤ 3 mV | th bench |
| hold_settling | 1.5 / 2.5 / 6.8 mV | ≤ 3 mV | th bench |
| hold_time | 3.52 / 3.80 / 3.38 ns | 3.3 to 3.7 ns | clkgen bench |

The comparator bench reads an offset of 0.02 mV without mismatch and a decision
time of 413 ps for a 1 mV input at tt (`signoff sim signoff/adc.toml comp
--corner tt`). Over 30 mismatch samples at tt the offset has a sigma of 4.1 mV
(`--samples 30`), above the 2 to 3 mV planned. RST_N must stay low for 2.5 us
after the supply is up and for 400 ns after SPEED changes; the bias settles within
those times at every corner in the bias bench.

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Running it

The main job converts a 64-level staircase at the typical corner on transistors:

    make convert

The tests of the measurement code:

    make test

Two transistor runs are too long for CI: `make stair CORNER=tt` (calibration and
both staircases) and `make powerup` (supply ramp, calibration at the published
reset wait). See doc/runs.rst.

## Tools

The project needs ngspice 45 with d_cosim and the ivlng library, Icarus Verilog 13,
Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the project's machines. `signoff run
signoff/adc.toml` judges every locked row of the specification over its corners and
mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.
