# ub_tms_1

## Design

ub_tms_1 is the timing-monitoring sequential of the library, after the TMS paper ("A Timing-Monitoring Sequential for Forward and Backward Error-Detection in 28 nm FD-SOI", section II). It is a D flip-flop with asynchronous clear and a two-stage dynamic error detector. The detector flags a transition of D inside a detection window, which is the high phase of CK in forward-detection mode (FDM, M low) or the low phase in backward-detection mode (BDM, M high). The error flag ERR is sticky until RN_ERR is taken low.

The flip-flop samples D on the rising edge of CK and holds Q at 0 while RN is low. The detector sees DN, the output of the inverting delay line D0. D0 shifts the window earlier by its own delay, the detection offset, so that an edge of D just before the clock edge that opens the window is still seen inside it, and an edge in the last D0 delay of the phase is not.

The first stage drives the dynamic nodes INTA and INTB from CK, M and DN. The second stage discharges the dynamic node ERR_N through a foot gated by RN_ERR when INTA and INTB show that D took both levels within one window. ERR_N is precharged only while RN_ERR is low, and ERR is its inverse. Keepers hold INTA, INTB and ERR_N while their networks float.

## Ports

| name | direction | function |
|---|---|---|
| CK | input | clock |
| D | input | data |
| RN | input | clear of the flip-flop, active low |
| RN_ERR | input | clear of the error flag, active low |
| M | input | detection mode, low for FDM and high for BDM |
| Q | output | flip-flop output |
| ERR | output | error flag |
| VPWR | supply | power |
| VGND | supply | ground |
| VPB | supply | pfet body (nwell) |
| VNB | supply | nfet body (substrate) |

## Function

### Flip-flop

| RN | CK | Q |
|---|---|---|
| 0 | any | 0 |
| 1 | rising | D |
| 1 | other | Q held |

### First stage

Each node is pulled one way by its reset network and the other by its evaluate network, and floats otherwise.

| node | pulled low when | pulled high when |
|---|---|---|
| INTA | CK & (M \| DN) | !CK & !(M & DN) |
| INTB | !CK & (!M \| DN) | CK & (M \| !DN) |

With DN the inverse of D, this gives Table I of the TMS paper, where "held" keeps the value that the node had.

| case | M | CK | D | INTA | INTB | detector |
|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 0 | 0 | held | active |
| 1 | 0 | 1 | 1 | held | 1 | active |
| 2 | 0 | 0 | 0 | 1 | 0 | idle |
| 3 | 0 | 0 | 1 | 1 | 0 | idle |
| 4 | 1 | 1 | 0 | 0 | 1 | idle |
| 5 | 1 | 1 | 1 | 0 | 1 | idle |
| 6 | 1 | 0 | 0 | held | 0 | active |
| 7 | 1 | 0 | 1 | 1 | held | active |

### Error flag

| mode | M | window | ERR_N discharged when |
|---|---|---|---|
| FDM | 0 | CK high, shifted earlier by D0 | INTA = 0 and INTB = 1, so cases 0 and 1 both occurred in one high phase |
| BDM | 1 | CK low, shifted earlier by D0 | INTA = 1 and INTB = 0, so cases 6 and 7 both occurred in one low phase |

The discharge needs RN_ERR high, and the precharge needs RN_ERR low, so a clear never fights a discharge. Once set, ERR stays high over any activity of D until RN_ERR goes low, and RN_ERR low holds ERR low whatever INTA and INTB show.

## Mode changes

The reset state of one mode is the error condition of the other. The FDM low phase leaves INTA = 1 and INTB = 0, and the BDM high phase leaves INTA = 0 and INTB = 1. M therefore changes only while RN_ERR is low, and RN_ERR then stays low for one full clock cycle, so that both nodes are reset in the new mode before the foot turns on.

RN_ERR has a removal limit against the edge that closes the window. Until the next phase resets INTA and INTB, they still show the old window's state, and a release in that time discharges ERR_N again.

## Devices

Every device has L = 0.15 um. All nfets are sky130_fd_pr__nfet_01v8 and all pfets sky130_fd_pr__pfet_01v8_hvt.

| group | devices | W |
|---|---|---|
| clock and mode inverters (ckb, mb) | 4 | 0.42 um |
| flip-flop: master transmission gate, clear NAND and clocked feedback inverter, slave transmission gate, Q inverter, clear NAND and feedback transmission gate | 20 | 0.42 um |
| D0, three inverters | 6 | 0.42 um |
| first stage, INTA and INTB | 12 | nfets 0.65 um, pfets 1.0 um |
| keepers of INTA and INTB | 14 | 0.42 um |
| second stage, two discharge paths, foot and precharge | 8 | nfets 0.65 um, precharge pfet 0.42 um |
| ERR driver and ERR_N keeper | 4 | 0.42 um |
| total | 68 | |

The clock inverter serves the flip-flop and INTB's networks, and the mode inverter serves INTB's networks and the FDM discharge path. The forward inverters of the INTA and INTB keepers give the inverted nodes that the discharge paths use, and ERR's driver is the forward inverter of the ERR_N keeper.

### Keepers

Every writer overwrites its node's keeper. The pull-downs of INTA and INTB are two nfets of 0.65 um in series, and the discharge of ERR_N is four in series. A single minimum pfet holds each of these nodes high, and the writer pulls the node below the trip point of its forward inverter.

The pull-ups of INTA and INTB are two hvt pfets of 1.0 um in series, which are weak against nfets at tt and at the fast corners. A weak nfet keeper that they overwrite at every corner would need a stack too tall for the row, so the low side of these two keepers is conditional. It conducts only where the pull-up is off.

| node | low side of the keeper conducts when | pull-up on when |
|---|---|---|
| INTA | INTA is low and (CK \| (M & DN)) | !CK & !(M & DN) |
| INTB | INTB is low and (!CK \| (!M & DN)) | CK & (M \| !DN) |
| ERR_N | ERR_N is low and RN_ERR, through the foot | !RN_ERR, the precharge |

Each low side holds the node in the cases where Table I says "held" with the node low. INTA floats low in case 1 after case 0, with CK high, and in case 6, with M and DN high. INTB floats low in case 0, with CK high and DN high in FDM, and in case 7, with CK low.

### Writability

`tests/test_writability.py` sets each network against its node's keeper at ss_100C_1v60 in a DC case built from the schematic's devices, with the keeper's gate at the rail that holds the node's old level, and compares the node with the trip point of the node's forward inverter, 0.719 V. The figures are from the test at commit 32081fb.

| network | node level | keeper against it |
|---|---|---|
| INTA pulled low, CK and DN high | 0.152 V | the high-side pfet, fully on |
| INTA pulled high, CK low, M high and DN low | 1.600 V | the low side, cut by DN |
| INTB pulled low, ckb and mb high | 0.152 V | the high-side pfet, fully on |
| INTB pulled high, ckb and DN low | 1.600 V | the low side, cut by ckb and DN |
| ERR_N discharged through the FDM path | 0.330 V | the high-side pfet, fully on |
| ERR_N precharged, RN_ERR low | 1.600 V | the low side, cut by the foot |

At one point the test holds the level against a hand estimate. The writer stack works in its linear region, so INTA settles where the keeper pfet's saturation current, 30.6 uA, meets the conductance of the two series nfets, 211 uS at 50 mV, which gives 0.145 V against the 0.152 V found.

### Idle

The keeper bench (`benches/keeper.sp`) stops the clock and holds every input for 1000 us, with the time step held at 1 us in the idle, in four idles at ss_100C_1v60. Each node floats in two of them and is driven in the others, and ERR_N idles high in two and low in two.

| idle | mode | CK | D | INTA | INTB | ERR_N |
|---|---|---|---|---|---|---|
| 1 | FDM | high | low | driven low | floats low | floats high |
| 2 | FDM | high | high | floats high | driven high | floats low |
| 3 | BDM | low | low | floats low | driven low | floats high |
| 4 | BDM | low | high | driven high | floats high | floats low |

The bench prints the worst droop of each floating node from the rail that it holds, in % of the supply. The keeper fault, `tests/faults/keeper_inta.patch`, removes the devices that hold INTA and keeps its forward inverter.

The figures are from `signoff run signoff/ubslack.toml --only spec` on commit 9b41cf8, on the schematic at ss_100C_1v60, and the fault's from `signoff run signoff/ubslack.toml --only faults` on commit 7ccb917. Every worst droop comes from the clock edge's coupling in the first nanosecond of an idle. From 5 ns on, the nodes stay within 0.1 mV of their rails.

| figure | limit | schematic | INTA's keeper removed |
|---|---|---|---|
| idle_us | at least 1000 | 1000 | 1000 |
| inta_droop_pct | at most 10 | 0.65 | 38.5 |
| intb_droop_pct | at most 10 | 0.23 | |
| errn_droop_pct | at most 10 | 1.33 | |

## Layout plan

The cell is double height, two single-height halves of at most 29 sites each, which fit between the kit's tap columns (the locked row tms_width). Its area goal is 2.5 times sky130_fd_sc_hd__dfrtp_1. The halves are to be drawn with gdstk in the hd template, since lclayout routed none of the sequential and dynamic cells tried.

A column carries one nfet and one pfet under one poly line, or under two poly contacts where their gates differ, as in a transmission gate. The count below gives each group's columns and those that hold an nfet alone.

| group | half | devices | columns | nfet alone |
|---|---|---|---|---|
| clock and mode inverters | flip-flop | 4 | 2 | 0 |
| flip-flop | flip-flop | 20 | 10 | 0 |
| D0 | flip-flop | 6 | 3 | 0 |
| ERR driver and ERR_N keeper | flip-flop | 4 | 2 | 0 |
| first stage | detector | 12 | 6 | 0 |
| keepers of INTA and INTB | detector | 14 | 10 | 6 |
| second stage | detector | 8 | 7 | 6 |

| half | devices | sites at 1.18 devices a site | columns | sites by columns |
|---|---|---|---|---|
| flip-flop | 34 | 28.8 | 17 | 23 |
| detector | 34 | 28.8 | 23 | 28 |

The density is that of a drawn 26-device flip-flop with clear ("A resettable flip-flop drawn with gdstk in the hd template", in the project's shared records). The estimate by columns adds 1.13 sites for each diffusion break, the 0.52 um that the same drawing needed from contact to contact, with four breaks in the flip-flop half and three in the detector half, and one site for the cell's edges. Both estimates fit 29 sites a half, the first with no room to spare, so the device count is a figure of the design and a device is added only where a bench at the slow corner shows that it must be. The nets that cross between the halves are CK, ckb, M, mb, DN, ERR_N and the foot of the second stage.

## Benches on the schematic

Four decks judge the circuit through the locked rows, on the schematic until the cell is drawn. The figures of the first three are from `signoff run signoff/ubslack.toml --only spec` on commit b740cac, and the keeper bench's are given under Keepers.

| bench | figures | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| table1 (`benches/table1.sp`) | case0 to case7, each level of Table I reached or held, a held level shown for both earlier values | all 1 | all 1 |
| window (`benches/window.sp`) | ERR set for a D edge inside the window and clear outside, for each mode and edge of D | all 8 are 1 | all 8 are 1 |
| errhold (`benches/errhold.sp`) | held, cleared, cleared_under_error, release_after_close | all 1 | all 1 |
| keeper (`benches/keeper.sp`) | idle_us and the droop of INTA, INTB and ERR_N | not run | within the rows |

The D-M fault, `tests/faults/tms_d_m_swap.patch`, swaps D and M in the subcircuit line, and table1_case3 fails under it. The keeper fault, `tests/faults/keeper_inta.patch`, fails keeper_inta.

### Release after the closing edge

errhold releases RN_ERR after the edge that closes the window by a limit chosen for each corner by the supply. The limit is the later reset of INTA and INTB after the closing edge, in either mode, times 1.5, rounded up to 10 ps. The deck measures the reset times in its own run and prints them.

| corner | FDM reset | BDM reset | release limit |
|---|---|---|---|
| tt_025C_1v80 | 176 ps | 155 ps | 270 ps |
| ss_100C_1v60 | 283 ps | 231 ps | 430 ps |

The characterisation of ub_tms_1 gives RN_ERR's removal in Liberty, and the bench's limit then comes from that one source.

## Detection window on the schematic

The window bench (`benches/window.sp`) finds ERR set by a D edge 0.4 and 0.8 ns after the edge that opens the window, and clear for an edge 0.1 ns before the closing edge and for one in the middle of the other phase, in both modes and for both edges of D, at tt_025C_1v80 and ss_100C_1v60. An edge just before the opening edge is not seen. The old level of DN has to last long enough into the phase to flip INTA or INTB against its keeper, and D0, three minimum inverters, delays D less than that. The window therefore opens after the clock edge rather than before it, and the detection offset of this circuit is negative.

This matters for forward-mode setup (C1), where a D edge that misses the flip-flop's setup time must still set ERR. The fdm_setup bench, which comes with the keepers' benches, measures the offset against setup at both corners and sizes D0, and D0 will grow. Each further pair of D0 inverters costs two columns in the flip-flop half. That half has room for four more inverters by columns (27 of 29 sites), while the estimate by density, already at 28.8 sites a half, would pass 29. The growth of D0 is therefore to be paid for by a denser drawing than the flip-flop of the record, or by devices saved elsewhere.

## Against the kit's flip-flop

`python benches/dfrtp_compare.py` simulates ub_tms_1 from its schematic and sky130_fd_sc_hd__dfrtp_1 from the kit's own SPICE netlist in one ngspice deck at tt_025C_1v80, so that schematic meets schematic. The clock-to-Q delays are taken at the middle point of dfrtp_1's Liberty table, an input slew of 122.5 ps and a load of 9.35 fF. Leakage is the mean over the four states of D and Q with CK low and the clears high. The energy per cycle is drawn from the supply over 8 cycles of a 5 ns clock, with D still or toggling once a cycle in the low phase of CK, and ub_tms_1 in FDM, where such a D raises no error.

Setup and sequencing overhead are taken at the middle point of dfrtp_1's Liberty setup tables, a CK slew and a D slew of 500 ps each, with the same load on Q, RN and RN_ERR high and ub_tms_1 in FDM. The kit's Liberty gives its setup arcs a violation_delay_degrade_pct of 10, so the setup is the latest D edge before the rising edge of CK for which clock-to-Q stays within 10% of its value with a long setup, both edges taken at 50%. The script finds it by bisection to better than 1 ps, for both cells in one ngspice session, between a setup of 2 ns, which must pass, and one of -0.5 ns, which must fail. The sequencing overhead adds to the setup the clock-to-Q with a long setup at the same slews, with Q rising for D rising and falling for D falling.

The figures are from the script on the schematic of commit 69d8f38.

| figure | ub_tms_1 | dfrtp_1 | ub_tms_1 / dfrtp_1 | dfrtp_1, kit Liberty |
|---|---|---|---|---|
| clock-to-Q, Q rising (ps) | 272.4 | 273.8 | 0.99 | 388.2 |
| clock-to-Q, Q falling (ps) | 216.3 | 267.6 | 0.81 | 417.9 |
| leakage (pW) | 138.2 | 63.4 | 2.18 | 10.3 |
| energy per cycle, D idle (fJ) | 48.4 | 16.5 | 2.94 | 40.5 |
| energy per cycle, D toggling (fJ) | 90.2 | 52.8 | 1.71 | 76.9 |
| setup, D rising (ps) | 447.3 | 78.0 | 5.73 | 85.0 |
| setup, D falling (ps) | 172.6 | 218.4 | 0.79 | 203.4 |
| sequencing overhead, D rising (ps) | 752.9 | 402.3 | 1.87 | |
| sequencing overhead, D falling (ps) | 469.3 | 532.4 | 0.88 | |

Neither netlist holds wiring or junction areas, so both run about 30% faster than the kit's Liberty, which was characterised from an extracted dfrtp_1. The library's goals are judged on extracted cells, and on these schematic figures the leakage is over its goal of twice dfrtp_1's and the energy with D idle just under its goal of three times. With D still, CK still drives INTA or INTB through a reset and an evaluate every cycle, and the clock reaches more gates than in dfrtp_1. The kit Liberty's energy column adds the internal energy of CLK each cycle, and with D toggling half the rise and fall energies of D and Q and half of C V^2 for the load. Its leakage column does not follow the kit's models in ngspice, so only the ratio of the two simulated cells is of use there.

dfrtp_1's simulated setups lie within 9% of its Liberty, where its delays run 30% fast. A setup is the difference between the delays of D and of CK into the master latch, and the missing wiring slows both. ub_tms_1's setup with D rising is 5.7 times dfrtp_1's. Its clock-to-Q with D rising is already 2.4% over its long-setup value at a setup of 516 ps, 68 ps ahead of its setup point, where dfrtp_1's is 4.4% over at 86 ps, 8 ps ahead of its own. The kit Liberty's clock-to-Q table has no point at a CK slew of 500 ps, so its overhead is left out.

`tests/test_dfrtp_compare.py` holds dfrtp_1's simulated figures against the kit's Liberty at the same point. The energy that toggling D adds must agree within 15%, each clock-to-Q delay must lie between 55% and 100% of the Liberty value, and the setup for each edge of D between 60% and 140% of its own Liberty value.
