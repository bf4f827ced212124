# ub_dlystage_1

## Design

ub_dlystage_1 is one stage of the 16-stage thermometer-coded NAND delay ladder that delays the clock for ub_dutytrim_1. While T is high the stage passes the edge on A forward to Y, inverted. While T is low Y stays high and the stage turns the edge on A back into RO. RO of a stage returns the edge arriving on RI from the next stage.

In the ladder, Y of each stage drives A of the next, and RO of each stage drives RI of the one before it. The last of the 16 stages has T tied low, so it always turns the edge, and TRIM[14:0] drives T of the other fifteen. Code k sets the k lowest bits of TRIM, so the edge goes forward through k stages and turns at stage k. Each code step therefore adds one forward and one return path. A pattern with a gap behaves as the code of its first low bit.

Two NAND delays of minimum devices give only about 0.1 ns per code at the typical corner. Each stage therefore carries a delay element in its forward path, sized for a step near 0.25 ns there. The element is a three-high stacked inverter followed by an output inverter, so Y keeps the logic of NAND(A, T). The return path has no delay element. An inverter on T feeds the turn NAND, which forms NAND(A, !T), and the return NAND combines that with RI into RO.

## Ports

| name | direction | function |
|---|---|---|
| A | input | forward edge, from Y of the previous stage or the clock at the first stage |
| T | input | thermometer bit, high to pass the edge forward, low to turn it back |
| RI | input | return edge, from RO of the next stage |
| Y | output | forward edge, NAND(A, T) after the delay element |
| RO | output | return edge, NAND(RI, NAND(A, !T)), to RI of the previous stage |
| VPWR | supply | power |
| VGND | supply | ground |
| VPB | supply | pfet body (nwell) |
| VNB | supply | nfet body (substrate) |

## Function

| T | A | RI | Y | RO |
|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 1 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 | 0 |

With T high the stage gives Y = !A and RO = !RI. With T low and RI high it gives RO = A, which is the turn. In the ladder, RI of the turning stage is high, since every stage past the turn sees A high and so holds RO high. The last stage has no next stage, so its RI must be tied high.

## Devices

Every device has L = 0.15 um. Nfets narrower than 0.42 um are sky130_fd_pr__special_nfet_01v8, the only model the kit provides at that width, and wider nfets are sky130_fd_pr__nfet_01v8. All pfets are sky130_fd_pr__pfet_01v8_hvt.

| group | nfets | pfets |
|---|---|---|
| forward NAND (A, T to fwd) | 2 in series, W 0.42 um, nfet_01v8 | 2 in parallel, W 0.42 um |
| stacked inverter (fwd to slow) | 3 in series, W 0.36 um, special_nfet_01v8 | 3 in series, W 0.42 um |
| output inverter (slow to Y) | 1, W 0.36 um, special_nfet_01v8 | 1, W 0.42 um |
| T inverter (T to tn) | 1, W 0.36 um, special_nfet_01v8 | 1, W 0.42 um |
| turn NAND (A, tn to turn) | 2 in series, W 0.42 um, nfet_01v8 | 2 in parallel, W 0.42 um |
| return NAND (RI, turn to RO) | 2 in series, W 0.42 um, nfet_01v8 | 2 in parallel, W 0.42 um |

The cell has 24 devices.

## Area

| cell | area (um2) |
|---|---|
| ub_dlystage_1 | measured by signoff run (see below) |
| sky130_fd_sc_hd__nand2_1 | 3.7536 |
| sky130_fd_sc_hd__dlygate4sd3_1 | 10.0096 |

The ub_dlystage_1 figure is the area that `signoff run` reports for the generated layout as ub_dlystage_1.area_um2, given with the run that measured it.
