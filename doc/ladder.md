# The 16-stage ladder

## Design

The ladder delays the clock for ub_dutytrim_1. It is a chain of 16 ub_dlystage_1 cells, held in one netlist source, `netlists/ub_ladder16.spice`, as the subcircuit ub_ladder16. The ladder bench uses this source now, and the block's netlist of the ladder is to be written from it, so that a wiring fault in the source reaches both.

| port | direction | function |
|---|---|---|
| CK | input | the clock, into A of stage 0 |
| TRIM0 to TRIM14 | input | the thermometer code, to T of stages 0 to 14 |
| VGND, VNB, VPB, VPWR | supply | as in ub_dlystage_1 |
| CKD | output | the delayed clock, RO of stage 0 |

Y of each stage drives A of the next, and RO of each stage drives RI of the one before it. Stage 15 has T tied to VGND, so it always turns the edge, and RI tied to VPWR. Code k sets TRIM0 to TRIM(k-1) high, so the edge goes forward through k stages, turns at stage k and comes back through k return paths. CKD follows CK without inversion at every code.

## Bench

`benches/ladder.sp` drives CK with a 50 ps ramp, loads CKD with 5 fF, and measures the delay from the rise of CK to the rise of CKD at 50% of the supply for each of the 16 codes, in one ngspice session per corner. A code counts only where CKD is low before the clock edge and rises after it. The bench prints the delay at each code, `codes` (the count of codes measured), `min_step_ps` (the least rise between neighbouring codes) and `mean_step_ps`.

## Results

The delays are from `signoff run signoff/ubslack.toml` (signoff 1.6c) on the sources of commit b21bae1, read from the bench's logs under `build/signoff/ubslack/spec/ladder/`.

| code | tt_025C_1v80 (ns) | ss_100C_1v60 (ns) |
|---|---|---|
| 0 | 0.195 | 0.325 |
| 1 | 0.652 | 1.187 |
| 2 | 1.052 | 1.940 |
| 3 | 1.507 | 2.799 |
| 4 | 1.907 | 3.552 |
| 5 | 2.362 | 4.411 |
| 6 | 2.762 | 5.164 |
| 7 | 3.217 | 6.023 |
| 8 | 3.617 | 6.776 |
| 9 | 4.072 | 7.635 |
| 10 | 4.472 | 8.388 |
| 11 | 4.927 | 9.246 |
| 12 | 5.327 | 10.000 |
| 13 | 5.782 | 10.858 |
| 14 | 6.182 | 11.612 |
| 15 | 6.635 | 12.467 |

| figure | tt_025C_1v80 | ss_100C_1v60 | row |
|---|---|---|---|
| codes | 16 | 16 | ladder_codes, at least 16, met |
| min_step_ps | 400.0 | 753.2 | ladder_rise, at least 1 ps, met |
| mean_step_ps | 429.3 | 809.5 | ladder_step, 200 to 300 ps at tt, a stretch row, not met |

The step alternates between about 455 ps and 400 ps at tt. A step up from an even code adds a stage whose A rises and whose Y falls, which is the slower forward edge, and a step up from an odd code adds a stage whose Y rises. The mean step is above the design step of 0.25 ns, so the 16 codes span 6.6 ns at tt and 12.5 ns at ss. This stands in `signoff/pending` as bench:ladder_step until the delay element is resized.

![Delay from CK to CKD against the trim code at both corners](ladder_delay.svg)

`python benches/ladder_plot.py` draws the plot from the bench's logs of a signoff run.

## Fault

`tests/faults/ladder_bit.patch` exchanges A and T of stage 5 in the netlist source, so that TRIM5 drives A and the forward edge drives T. signoff's faults check applies it to a copy of the project. With it the bench measures codes 0 to 3 only, since from code 4 up CKD either starts high or never rises, and ladder_codes fails at both corners. min_step_ps is unchanged over the codes that remain, so ladder_rise does not catch this fault.
