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

The layout is drawn by the gdstk script `cells/ub_dutytrim_1.layout.py` and finished as described in [layout.md](layout.md). lclayout routed none of its attempts at this circuit, in six and eight columns, with its own placer and eight committed placements, and with hash seeds 1 to 13. The cell is one diffusion strip in each row with no break, on six gate columns.

| column | gate | left node | right node |
|---|---|---|---|
| 1 | yb (inverter) | Y | VGND, VPWR |
| 2 | CKD | VGND, VPWR | nx2, px2 |
| 3 | CK | nx2, px2 | VGND, VPWR |
| 4 | CK | VGND, VPWR | nx1, px1 |
| 5 | CKD | nx1, px1 | yb |
| 6 | LOW | yb | nx2, px2 |

The two CK columns share one poly bridge and contact across the supply node between them. The two CKD columns are joined on li1 above the CK contact. nx2 and px2, which appear at both ends of the strip, are joined on met1 along their rows, and Y joins its two rows on met1 at the left edge, which leaves the channel free for the inverter's gate contact. yb runs up beside its node and back over the rows to the inverter on li1.

| item | value |
|---|---|
| size | 3.22 um by 2.72 um (7 sites) |
| area | 8.7584 um2 |
| sky130_fd_sc_hd__maj3_1 | 10.0096 um2 (8 sites) |
| ratio to maj3_1 | 0.875 |
| access points in R0 and MX | CK 1, CKD 3, LOW 1, Y 1 |

## Timing

The table gives the delays of the typical Liberty, at an input slew of 0.0531 ns and a load of 0.0005 pF, the first load of both cells' tables, beside those of sky130_fd_sc_hd__maj3_1 from the kit's Liberty at the same point. The arc of CK is compared with the arc of A of maj3_1.

| cell | rising Y | falling Y | falling less rising |
|---|---|---|---|
| ub_dutytrim_1, CK to Y | 0.124 ns | 0.174 ns | 0.050 ns |
| ub_dutytrim_1, CKD to Y | 0.132 ns | 0.171 ns | 0.039 ns |
| sky130_fd_sc_hd__maj3_1, A to X | 0.127 ns | 0.318 ns | 0.191 ns |

The trimmed high phase runs from the rise of Y that CKD causes to the fall that CK causes, so it is longer than T/2 - d by the difference of these two delays, and the same holds for the low phase.

## Legal codes and mode changes

A trim code is legal only where T/2 is at least the ladder delay at that code plus the least pulse width of ub_tms_1, at the slowest corner in use. The ladder is about twice as slow at ss as at tt, so a code that is legal at tt may not be at ss. Beyond that bound the trimmed phase folds back to |T/2 - d| and runt pulses appear.

LOW and TRIM change only while BYPASS is high, so that the mux passes the raw clock, and BYPASS changes only with CK stopped low and the ladder settled. Raising LOW while the clock runs switches the cell from AND to OR while CKD may still be high, which makes an extra clock pulse of any width. The block's simulation of this sequence is not built yet and stays in the pending list as block:clock_change.
