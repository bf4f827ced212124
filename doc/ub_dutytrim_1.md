# ub_dutytrim_1

## Design

ub_dutytrim_1 trims the duty cycle of the clock. It forms the three-input majority of CK, its copy CKD delayed by the ub_dlystage_1 ladder, and LOW, which is Y = LOW ? (CK | CKD) : (CK & CKD). With LOW low, Y rises only once CKD has risen, so the rising edge of the clock is delayed by the ladder delay d and the high phase shortens to T/2 - d. With LOW high, Y falls only once CKD has fallen, so the falling edge is delayed and the low phase shortens to T/2 - d. In the clock path of ub_mulmon, Y drives the A0 input of the kit mux2_1 that selects the raw clock while BYPASS is high.

The circuit is a mirror majority gate, whose nfet and pfet networks have the same series-parallel form, followed by an output inverter. Either network joins CK and CKD in series, in parallel with LOW in series with CK and CKD in parallel. Every path from the output node to a rail therefore passes two devices, for both edges and both values of LOW.

## Ports

| name | direction | function |
|---|---|---|
| CK | input | clock |
| CKD | input | clock delayed by the ladder, from CKD of ub_ladder16 |
| LOW | input | low to trim the high phase, high to trim the low phase |
| Y | output | trimmed clock, the majority of CK, CKD and LOW |
| VPWR | supply | power |
| VGND | supply | ground |
| VPB | supply | pfet body (nwell) |
| VNB | supply | nfet body (substrate) |

## Function

| LOW | CK | CKD | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Devices

Every device has L = 0.15 um. All nfets are sky130_fd_pr__nfet_01v8 and all pfets sky130_fd_pr__pfet_01v8_hvt.

| group | nfets | pfets |
|---|---|---|
| mirror majority (CK, CKD, LOW to yb) | 5, W 0.42 um | 5, W 0.95 um |
| output inverter (yb to Y) | 1, W 0.42 um | 1, W 0.95 um |

The rising output follows a falling yb, pulled down through two nfets in series, and the falling output follows a rising yb, pulled up through two pfets in series. The pfets are drawn at 0.95 um, which brings the falling delay close to the rising one. 0.95 um is the widest pfet that keeps the poly contacts of the channel licon.9 from the pfet row.

## Layout

The layout is drawn by the drawer from the layout source `cells/ub_dutytrim_1.layout` and finished as described in [layout.md](layout.md). lclayout routed none of its attempts at this circuit, in six and eight columns, with its own placer and eight committed placements, and with hash seeds 1 to 13. The cell is one diffusion strip in each row with no break, on six gate columns.

| column | gate | left node | right node |
|---|---|---|---|
| 1 | yb (inverter) | Y | VGND, VPWR |
| 2 | CKD | VGND, VPWR | nx2, px2 |
| 3 | CK | nx2, px2 | VGND, VPWR |
| 4 | CK | VGND, VPWR | nx1, px1 |
| 5 | CKD | nx1, px1 | yb |
| 6 | LOW | yb | nx2, px2 |

The two CK columns share one poly bridge and contact across the supply node between them. The two CKD columns are joined on li1 above the CK contact, and their contacts move right off their columns to clear the inverter's contact and the CK bridge. nx2 and px2, which appear at both ends of the strip, are joined on met1 along their rows, and Y joins its two rows on met1 at the left edge, which leaves the channel free for the inverter's gate contact. yb runs up a lane beside its node and back over the rows to the inverter on li1, and LOW's contact moves right to clear that lane.

| item | value |
|---|---|
| size | 3.22 um by 2.72 um (7 sites) |
| area | 8.7584 um2 |
| sky130_fd_sc_hd__maj3_1 | 10.0096 um2 (8 sites) |
| ratio to maj3_1 | 0.875 |
| access points in R0 and MX | CK 1, CKD 3, LOW 1, Y 2 |

The area is signoff's figure and the access points are those that `make layout` printed, both on commit 752dbcd.

## Timing

The table gives the delays of the typical Liberty, `lib/ubslack__tt_025C_1v80.lib` as `make liberty` wrote it at commit d96cc66, at an input slew of 0.0531 ns and a load of 0.0005 pF, the first load of both cells' tables. Beside them are those of sky130_fd_sc_hd__maj3_1 from the kit's Liberty at the same point. The arc of CK is compared with the arc of A of maj3_1.

| cell | rising Y | falling Y | falling less rising |
|---|---|---|---|
| ub_dutytrim_1, CK to Y | 0.124 ns | 0.174 ns | 0.050 ns |
| ub_dutytrim_1, CKD to Y | 0.133 ns | 0.172 ns | 0.040 ns |
| sky130_fd_sc_hd__maj3_1, A to X | 0.127 ns | 0.318 ns | 0.191 ns |

The trimmed high phase runs from the rise of Y that CKD causes to the fall that CK causes, so it is longer than T/2 - d by the difference of these two delays, and the same holds for the low phase.

## Trimmed phase

The trim bench, `benches/trim.sp`, drives CK at a 20 ns period into the ladder, built from its netlist `netlists/ub_ladder16.spice`, and into ub_dutytrim_1, with Y loaded by the A0 input of a kit mux2_1 as in the block. At each of the 16 codes it measures the high phase of Y with LOW low and the low phase with LOW high, at half the supply. Each run starts from the operating point with CK at the level before the measured phase and lets one clock edge pass first, since the stacked nodes of the ladder hold charge after an edge that the operating point lacks. The time step is held at 20 ps at most. In one ngspice session a corner, it prints the phases, codes, high_falls and low_falls.

The figures are from `signoff run signoff/ubslack.toml --only spec` on commit 751ae0a, on the extracted cells. The column T/2 - d takes d from the ladder bench of the same run.

| code | high phase, LOW low (ns) | low phase, LOW high (ns) | T/2 - d (ns) |
|---|---|---|---|
| 0 | 9.814 | 9.787 | 9.807 |
| 1 | 9.581 | 9.550 | 9.576 |
| 2 | 9.336 | 9.303 | 9.326 |
| 3 | 9.086 | 9.056 | 9.074 |
| 4 | 8.840 | 8.807 | 8.823 |
| 5 | 8.591 | 8.561 | 8.571 |
| 6 | 8.344 | 8.311 | 8.320 |
| 7 | 8.095 | 8.064 | 8.068 |
| 8 | 7.848 | 7.816 | 7.817 |
| 9 | 7.599 | 7.568 | 7.565 |
| 10 | 7.352 | 7.320 | 7.314 |
| 11 | 7.103 | 7.073 | 7.062 |
| 12 | 6.856 | 6.824 | 6.811 |
| 13 | 6.607 | 6.578 | 6.560 |
| 14 | 6.360 | 6.328 | 6.309 |
| 15 | 6.113 | 6.081 | 6.058 |

| corner | codes | high_falls | low_falls | phases at code 15 (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 16 | 1 | 1 | 6.113 and 6.081 |
| ss_100C_1v60 | 16 | 1 | 1 | 3.293 and 3.350 |

![High and low phase of Y against trim code at both corners](trim_phases.svg)

`python benches/trim_plot.py` draws the plot from a signoff run's trim logs. `tests/built/test_trim_phase.py` compares the phases at code 8 with T/2 less the ladder bench's delay at the typical corner, within 200 ps.

## Legal codes and mode changes

A trim code is legal only where T/2 is at least the ladder delay at that code plus the least pulse width of ub_tms_1, at the slowest corner in use. The ladder is about twice as slow at ss as at tt, so a code that is legal at tt may not be at ss. Beyond that bound the trimmed phase folds back to |T/2 - d| and runt pulses appear.

LOW and TRIM change only while BYPASS is high, so that the mux passes the raw clock, and BYPASS changes only with CK stopped low and the ladder settled. Raising LOW while the clock runs switches the cell from AND to OR while CKD may still be high, which makes an extra clock pulse of any width. The block's simulation of this sequence is not built yet and stays in the pending list as block:clock_change.
