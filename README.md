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
 CLK ─► clkgen ─► TRK, TRKE, EQ, fine and coarse strobes                                            encoder, alignment ─► DOUT[5:0]
```

The design is described in [doc/cells.rst](doc/cells.rst) (ports, bias lines, taps and
sign conventions) and [doc/design_review.rst](doc/design_review.rst) (the plan's review
and what covers each finding). Design failures met on the way are under `doc/notes/`.

## Results

Every figure below is from the schematic (no layout is drawn yet). No figure comes
from the model, which is not built yet. Every figure comes from `signoff run
signoff/adc.toml` in a rehearsal of CI (`.ci/run` on a fresh clone of this landing,
2026-12-21).

| Row | Figure (tt / ss_cold / ff_hot) | Limit | Met | Run |
|---|---|---|---|---|
| convert_typical | 4 wrong samples of 68 (tt only) | 0 | no | convert bench, CI |
| trim_range | 19.0 / 15.7 / 31.3 mV | ≥ 17 mV | no | trim bench, worse mode, CI |
| trim_step | 4.15 / 2.95 / 15.2 mV | ≤ 2.5 mV | no | trim bench, worse mode, CI |
| fold_residual | 21.7 mV, worst of 30 samples at three corners | ≤ 3 mV | no | foldcal bench, CI |
| power_fast | 10.19 mW (tt only) | ≤ 11 mW | yes | power bench, CI |
| power_slow | 3.99 mW (tt only) | ≤ 4 mW | yes | power bench, CI |
| bias_stability | 70.6 / 70.1 / 73.0 deg | ≥ 60 deg | yes | bias bench, CI |
| cal_cycles and the staircase rows | not run in CI | | no | see doc/runs.rst |
| model, logic and flow rows | not built | | no | |

Rows of the design review's own cases:

| Row | Figure (tt / ss_cold / ff_hot) | Limit | Run |
|---|---|---|---|
| reset_wait (bias start-up) | 1654 / 2900 / 1522 ns | ≤ 2500 ns | bias bench, CI |
| speed_wait (bias after SPEED falls) | 564 / 577 / 589 ns | ≤ 1000 ns | bias bench, CI |
| mux_off_input (tap error, inputs at 0 V) | 0.001 mV at tt, 0.35 mV at the worst corner | ≤ 1 mV | levels bench, CI |
| string_crossing (at the fine strobe) | 0.82 / 3.74 / 11.1 mV | ≤ 3 mV | levels bench, CI |
| hold_linearity | 0.83 / 1.19 / 2.00 mV | ≤ 3 mV | th bench, CI |
| hold_settling | 0.81 / 1.70 / 2.52 mV | ≤ 3 mV | th bench, CI |
| hold_time | 4.26 / 4.91 / 3.95 ns | 3.9 to 5.0 ns | clkgen bench, CI |
| track_time | 1.99 / 1.34 / 2.30 ns | ≥ 1.2 ns | clkgen bench, CI |

The four wrong samples of the convert bench (levels 1, 5, 60 and 62) each read one
code away from mid-scale. The folder outputs are now released about 1.9 ns into
the hold and reach about 60 % of their final values at the fine strobe, and the
end interpolations lean on outer dummies with a neighbour on one side (doc/notes).
The th's pedestal compensation and the higher VB moved the hold-to-replica gain
ratio at ss_cold, where string_crossing is now missed as well (0.72 mV in the
earlier landing). In the CI rehearsal the th bench found its operating point
through ngspice's source stepping at every corner. The comparator bench of the earlier landing read an
offset sigma of 4.1 mV over 30 mismatch samples at tt, above the 2 to 3 mV
planned. RST_N must stay low for 2.5 us after the supply is up and for 1 us after
SPEED changes. The bias misses the first of those at ss_cold and meets the second
at every corner in the bias bench.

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
