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
model, which is not built yet. The tables come from `signoff run signoff/adc.toml`
in a rehearsal of CI (`.ci/run` on a fresh clone of this landing, with an empty
HOME); figures from single runs of a bench while working say so.

Rows of the specification (CI rehearsal of this landing, schematic):

| Row | Figure (tt / ss_cold / ff_hot) | Limit | Met |
|---|---|---|---|
| cal_cycles | 97 to 98 / 94 to 96 / 96 to 98 cycles (two samples) | ≤ 100 | yes |
| stair_fast_missing | 20 to 21 / 19 / 26 to 28 codes | 0 | no |
| stair_fast_order | 0 to 1 / 1 / 0 to 7 samples | 0 | no |
| stair_slow_missing | 14 to 19 / 16 to 19 / 27 to 30 codes | 0 | no |
| stair_slow_order | 0 / 0 / 11 to 15 samples | 0 | no |
| convert_typical | 56 wrong samples of 68 (tt only) | 0 | no |
| power_fast | 10.69 mW (tt only, analog core without the controller) | ≤ 11 mW | yes |
| power_slow | 3.53 mW (tt only, analog core without the controller) | ≤ 4 mW | yes |
| bias_stability | 69.0 / 65.8 / 69.6 deg | ≥ 60 deg | yes |
| fold_residual | worst of 30 samples 11.4 / 5.2 / 24.3 mV (medians 4.9 / 2.6 / 11.5) | ≤ 3 mV | no |
| fold_pretrim (stretch) | worst 33.6 / 26.9 / 99 mV (99: crossings outside the search window) | ≤ 17 mV | no |
| trim_range | 35.6 / 25.9 / 0 mV (crossings lost at ff_hot) | ≥ 17 mV | no |
| trim_step | 8.69 / 5.61 mV (slow mode) / lost | ≤ 2.5 mV | no |
| model rows (cal_codes_vs_model, model agreement, sndr, dnl, inl), logic and flow rows | not built | | no |

power_fast and power_slow count the analog core's draw from VDD, its clock
generator included, while it converts a tone near fs/5 with every trim at mid code.
They do not count the controller with the encoder and the alignment, whose power is
not measured yet.

Rows of the design review's own cases (same CI rehearsal, schematic):

| Row | Figure (tt / ss_cold / ff_hot) | Limit | Bench |
|---|---|---|---|
| reset_wait | 1664 / 2354 / 1534 ns | ≤ 2500 ns | bias |
| speed_wait | 565 / 578 / 591 ns | ≤ 1000 ns | bias |
| mux_off_input | within 0.005 mV at every corner | ≤ 1 mV | levels |
| mux_overload_input | within 0.004 mV at every corner | ≤ 1 mV | levels |
| string_crossing | 3.62 / 4.50 / 2.52 mV | ≤ 3 mV (not met) | levels |
| pair_headroom | 0.338 / 0.232 / 0.513 V | ≥ 0.2 V | levels |
| hold_history | 0.03 / 0.48 / 0.05 mV | ≤ 3 mV | levels |
| hold_linearity | 0.66 / 2.49 / 1.59 mV | ≤ 3 mV | th |
| hold_settling | 1.24 / 2.87 / 2.72 mV | ≤ 3 mV | th |
| hold_time | 4.42 / 4.79 / 4.32 ns | 3.9 to 5.0 ns | clkgen |
| track_time | 1.83 / 1.46 / 1.93 ns | ≥ 1.2 ns | clkgen |
| settling_window | 2.20 / 1.83 / 2.34 ns | ≥ 1.8 ns | clkgen |
| settling_window_slow | 9.41 / 8.06 / 9.81 ns | ≥ 7.2 ns | clkgen |
| decision_margin | 0.45 / 0.40 / 0.10 ns | ≥ 0 | clkgen |
| decision_margin_slow | 1.44 / 1.47 / 1.07 ns | ≥ 0 | clkgen |
| comp_trim_residual | worst of 30 samples 0.175 / 0.220 / 0.329 LSB | ≤ 0.35 LSB | comp |
| interp_slow_fold | 0.932 / 0.931 / 0.933 | ≥ 0.9 | interp |
| fold_residual_slow | worst of 30 samples 32.0 / 19.8 mV / lost (medians 16.4 / 10.9 / 41.3) | ≤ 3 mV (not met) | foldcal |

The power-up run is a make target; its result is in doc/runs.rst. The crossed
corners were run twice outside CI (doc/notes, crossed corners). The CI rehearsal of
3cbd66a, whose circuits and benches are this landing's, took 40.9 minutes on eight
cores and 314 CPU-minutes, about 233 of them in the six stair runs. Two earlier
rehearsals of the same decks took 48.7 minutes and 382 CPU-minutes, and 76.7
minutes and 586 CPU-minutes. The machine moves these times by up to a factor of
two: the figures in the tables above, from an earlier rehearsal, read the same in
the rehearsal of 3cbd66a.

The converter benches feed VREFP and VREFN through 2 ohm each. The ladder draws
about 0.31 mA, so the span at the pins is within 0.3 % of 400 mV, and the
converter's full scale is VREFP - VREFN at its pins. A reference source of more
than 2 ohm a pin shrinks the span by 0.16 % an ohm. The same benches drive INP
and INN through 100 ohm each, and the th, levels and bias benches through 50 ohm
each. The figures assume these sources. The hold tracks for only about 1.5 ns at
ss_cold (track_time), so a source of more than 100 ohm a pin can leave the held
sample short of the input.

RST_N must stay low for 2.5 us after the supply is up and for 1 us after SPEED
changes. The bias bench shows these waits at tt, ss_cold and ff_hot (reset_wait,
speed_wait), and outside CI at three of the crossed corners (doc/notes, crossed
corners). It runs at no skewed corner. At sf (slow NMOS, fast PMOS) with 1.62 V and
-40 C the core's bias reaches its operating point only after 2.5 us, so the
published reset wait fails there. The clock must be a 50 % clock, because the
folders' settling window is its high phase less about 1.2 ns.

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Running it

The main job converts a 64-level staircase at the typical corner on transistors:

    make convert

The tests of the measurement code:

    make test

`make stair CORNER=tt` runs calibration and both staircases at one corner, as CI
does at every corner over two mismatch samples (about an hour of CPU a run).
`make powerup` (supply ramp, calibration at the published reset wait) is too long
for CI. `make cost` prints the CPU seconds a simulated microsecond of the whole
converter in each mode. See doc/runs.rst.

## Tools

The project needs ngspice 45 with d_cosim and the ivlng library, Icarus Verilog 13,
Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the project's machines. `signoff run
signoff/adc.toml` judges every locked row of the specification over its corners and
mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.
