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

The delays are from `signoff run signoff/ubslack.toml` (signoff 1.6c) on the sources of commit 8224713, read from the bench's logs under `build/signoff/ubslack/spec/ladder/`.

| code | tt_025C_1v80 (ns) | ss_100C_1v60 (ns) |
|---|---|---|
| 0 | 0.193 | 0.321 |
| 1 | 0.424 | 0.756 |
| 2 | 0.674 | 1.152 |
| 3 | 0.926 | 1.615 |
| 4 | 1.177 | 2.011 |
| 5 | 1.429 | 2.474 |
| 6 | 1.680 | 2.870 |
| 7 | 1.932 | 3.333 |
| 8 | 2.183 | 3.729 |
| 9 | 2.435 | 4.193 |
| 10 | 2.686 | 4.589 |
| 11 | 2.938 | 5.052 |
| 12 | 3.189 | 5.448 |
| 13 | 3.440 | 5.911 |
| 14 | 3.691 | 6.307 |
| 15 | 3.942 | 6.767 |

| figure | tt_025C_1v80 | ss_100C_1v60 | row |
|---|---|---|---|
| codes | 16 | 16 | ladder_codes, at least 16, met |
| min_step_ps | 230.5 | 395.8 | ladder_rise, at least 1 ps, met |
| mean_step_ps | 249.9 | 429.8 | ladder_step, 200 to 300 ps at tt, a stretch row, met |

The steps from even and from odd codes average 249 and 251 ps at tt, so the rising and the falling forward edge are balanced there. At ss they alternate between about 459 and 396 ps. A step up from an even code adds a stage whose A rises and whose Y falls, and a step up from an odd code adds a stage whose Y rises. The 16 codes span 0.19 to 3.94 ns at tt and 0.32 to 6.77 ns at ss, inside the 10 ns half period of a 20 ns clock at both corners.

![Delay from CK to CKD against the trim code at both corners](ladder_delay.svg)

`python benches/ladder_plot.py` draws the plot from the bench's logs of a signoff run.

## Fault

`tests/faults/ladder_bit.patch` exchanges A and T of stage 5 in the netlist source, so that TRIM5 drives A and the forward edge drives T. signoff's faults check applies it to a copy of the project. With it the bench measures codes 0 to 3 only, since from code 4 up CKD either starts high or never rises, and ladder_codes fails at both corners. min_step_ps is unchanged over the codes that remain, so ladder_rise does not catch this fault.
