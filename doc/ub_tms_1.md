# ub_tms_1

## Design

ub_tms_1 is the timing-monitoring sequential of the library, after the TMS paper ("A Timing-Monitoring Sequential for Forward and Backward Error-Detection in 28 nm FD-SOI", section II). It is a D flip-flop with asynchronous clear and a two-stage dynamic error detector. The detector flags a transition of D inside a detection window, which is the high phase of CK in forward-detection mode (FDM, M low) or the low phase in backward-detection mode (BDM, M high). The error flag ERR is sticky until RN_ERR is taken low.

The flip-flop samples D on the rising edge of CK and holds Q at 0 while RN is low. The detector sees DN, the output of the inverting delay line D0. D0 shifts the window earlier, so that an edge of D just before the clock edge that opens the window is still seen inside it, and an edge late in the phase is not. The shift of the window's opening edge is the detection offset. The window closes earlier than the phase by more than the offset, by D0's delay and by the time that the second stage needs to set ERR before the next phase resets INTA and INTB. In D's time the window is therefore shorter than the phase, and an edge of D late in the phase raises no ERR. The behavioural model, `cells/ub_tms_1.v`, delays DN by the detection offset alone, so its window closes later than the cell's.

The flip-flop takes D from d2, the output of D0's second stage, rather than from the pin, so that one stage turns a slow D into a sharp edge for the flip-flop and the detector alike. Every clocked device of the flip-flop and the detector is driven by the local pair ckb and ckd, never by CK itself, so that a slow CK moves the flip-flop's capture and the window's opening together. The stages of D0 after d2 set how far the offset reaches ahead of the flip-flop's setup time.

The first stage drives the dynamic nodes INTA and INTB from the clock pair, M and DN. The second stage discharges the dynamic node ERR_N through a foot gated by RN_ERR when INTA and INTB show that D took both levels within one window. ERR_N is precharged only while RN_ERR is low, and ERR is its inverse. Keepers hold INTA, INTB and ERR_N while their networks float.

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

The benches load Q and ERR with 2 fF. ERR also drives the gate of the ERR_N keeper's pfet, so a heavier load holds that pfet on for longer while the second stage discharges ERR_N, and an error late in the window is then lost at ss_100C_1v60. ERR is meant to drive one gate input close by.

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
| clock pair (ckb, ckd) | 4 | nfets 0.65 um, pfets 1.0 um |
| mode inverter (mb) | 2 | 0.42 um |
| flip-flop: master transmission gate, clear NAND and clocked feedback inverter, slave transmission gate, clear NAND and feedback transmission gate | 18 | 0.42 um |
| Q inverter | 2 | nfet 0.65 um, pfet 1.0 um |
| D0, first inverter (d1) | 2 | nfet 0.42 um, pfet 1.0 um |
| D0, second inverter (d2), which also feeds the master | 2 | nfet 0.65 um, pfet 1.0 um |
| D0 after d2: an inverter (d3), a four-high stack (d4) and the DN inverter | 12 | 0.42 um |
| first stage, INTA and INTB | 12 | nfets 0.65 um, pfets 1.0 um |
| keepers of INTA and INTB | 14 | 0.42 um |
| second stage, two discharge paths, foot and precharge | 8 | nfets 0.65 um, precharge pfet 0.42 um |
| ERR driver and ERR_N keeper | 4 | 0.42 um |
| total | 80 | |

ckb is CK inverted and ckd is ckb inverted. The pair serves the flip-flop, both first-stage networks and the clocked devices of the INTA and INTB keepers. The mode inverter serves INTB's networks and the FDM discharge path. The forward inverters of the INTA and INTB keepers give the inverted nodes that the discharge paths use, and ERR's driver is the forward inverter of the ERR_N keeper.

The clock pair and the Q inverter have the widths of the kit's single-drive outputs. ckd drives 3.8 um of gate and ckb 5.4 um, too much for a minimum inverter ahead of the clock-to-Q path. The wide pfet of D0's first inverter raises its switching point towards half the supply, which cuts the setup time for a slow falling D. The wide second inverter drives the master transmission gate and the third inverter with a sharp edge. The four-high stack gives the most delay for its columns, and DN is driven by a plain inverter so that its edge stays sharp.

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

`tests/test_writability.py` sets each network against its node's keeper at ss_100C_1v60 in a DC case built from the schematic's devices, with the keeper's gate at the rail that holds the node's old level, and compares the node with the trip point of the node's forward inverter, 0.719 V. The figures are from the test at commit 32081fb. The writers and keepers have kept their devices and widths since, with INTA's clocked devices moved from CK to ckd, and the test passes at commit 5f84fb3.

| network | node level | keeper against it |
|---|---|---|
| INTA pulled low, ckd and DN high | 0.152 V | the high-side pfet, fully on |
| INTA pulled high, ckd low, M high and DN low | 1.600 V | the low side, cut by DN |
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

The figures are from `signoff sim signoff/ubslack.toml keeper --schematic --corner ss_100C_1v60` on commit 5f84fb3, and the fault's from the same run on commit c32a6d2 with the patch applied.

| figure | limit | schematic | INTA's keeper removed |
|---|---|---|---|
| idle_us | at least 1000 | 1000 | 1000 |
| inta_droop_pct | at most 10 | 0.30 | 38.6 |
| intb_droop_pct | at most 10 | 0.46 | |
| errn_droop_pct | at most 10 | 1.33 | |

## Layout

ub_tms_1 is a double-height cell on the site ubslack_double, built by `make layout` from two single-height halves that the project's drawer draws from `cells/ub_tms_1.lower.layout` and `cells/ub_tms_1.upper.layout` (doc/layout.md). The flip-flop half is the lower row. The detector half is the upper row, mirrored so that both halves share the VPWR rail at y = 2.72 um. Five nets cross the middle rail on li1, through cuts in its li1 under the met1 rail: ckb, ckd, DN, ERR_N and the foot of the second stage. lclayout routed none of the sequential and dynamic cells tried in the hd template, so the halves are drawn.

The figures are from `make layout` and `signoff run` on commit 4b507a9.

| item | value |
|---|---|
| size | 19.78 by 5.44 um, 43 sites, against the 29 of tms_width and the library's goal of 25 |
| area | 107.6 um2, 4.3 times sky130_fd_sc_hd__dfrtp_1 against the goal of 2.5 |
| flip-flop half drawn alone | 43 sites, 24 gate columns and 7 diffusion breaks |
| detector half drawn alone | 41 sites, 24 gate columns and 5 diffusion breaks |
| crossings | ckb at 5.75 um, ckd at 8.51, DN at 9.43, ERR_N at 10.81 and foot at 13.57 |
| met1 inside the cell | 13 wires and rows in the flip-flop half, 27 in the detector half |
| access points in R0 and in MX | one for each of CK, D, RN, RN_ERR, M, Q and ERR |
| signoff's drawn checks | drc, lvs, abutment, pex, lef and original pass, and rebuilt passes for its LEF |

A crossing must stand at one x in both halves, so the order of each half's strips is chosen to bring its crossings near the other's. The flip-flop half sets the width. Its master, D0 and the master's clear NAND fill the room between its crossings, and the detector half is pushed right to meet them and fills the same 43 sites. The flip-flop half takes 24 gate columns rather than 22, because a transmission-gate column with split gates has no room for its two poly contacts beside a node shared with a 1.0 um pfet, so two of its transmission gates are drawn as an nfet alone and a pfet alone. ckd and ckb run in met1 along the mcon rows. Beyond one site a column, its width comes from 7 diffusion breaks, 9 li.3 steps where an li1 join stands beside a poly contact, 6 poly.2 steps between contact pads, 8 m1.2 steps between met1 landings of different nets, and 5 columns moved onto tracks for crossings and port access, as the drawer reports them for each column. The detector half is bound by its 24 nfets. Its long nets, M, mb, DN, the clock pair and the four keeper nodes, take more horizontal tracks than the six met1 tracks of one row give where the first-stage networks' jumpers use the mcon rows, and the strips were spread to route them.

Neither half reaches the 29 sites of tms_width, so the cell does not fit between the kit's tap columns, which stays open in `signoff/pending`.

![ub_tms_1 as drawn](ub_tms_1_layout.svg)

### Split

The split was planned before drawing by counting columns. A column carries one nfet and one pfet under one poly line, or under two poly contacts where their gates differ, as in a transmission gate.

| group | half | devices | columns | nfet alone |
|---|---|---|---|---|
| clock pair (ckb, ckd) | flip-flop | 4 | 2 | 0 |
| flip-flop | flip-flop | 20 | 10 | 0 |
| D0 | flip-flop | 16 | 8 | 0 |
| ERR driver and ERR_N keeper | flip-flop | 4 | 2 | 0 |
| mode inverter (mb) | detector | 2 | 1 | 0 |
| first stage | detector | 12 | 6 | 0 |
| keepers of INTA and INTB | detector | 14 | 10 | 6 |
| second stage | detector | 8 | 7 | 6 |

| half | devices | sites at 1.18 devices a site | columns | diffusion breaks | sites by columns | drawn alone |
|---|---|---|---|---|---|---|
| flip-flop | 44 | 37.3 | 22 | 5 | 29 | 43 |
| detector | 36 | 30.5 | 24 | 3 | 29 | 41 |

The density is that of a drawn 26-device flip-flop with clear ("A resettable flip-flop drawn with gdstk in the hd template", in the project's shared records). The estimate by columns adds 1.13 sites for each diffusion break, the 0.52 um that the same drawing needed from contact to contact, and one site for the cell's edges, and rounds up. At the recorded flip-flop's rate of li1 steps of 0.34 um beside poly contacts, the halves would need 35 and 36 sites. The drawn halves came out wider than both estimates, for the reasons above.

### Circuit cuts

A half wider than 29 sites is to be cut, least harm first, by sharing the clock inverters between the flip-flop and the detector, by a weak keeper in place of a conditional one, by reusing the keepers' inverters, and last by a shorter D0. The first and the third are already in the circuit. ckb and ckd serve both parts, the forward inverters of the INTA and INTB keepers drive the discharge paths, and ERR's driver is the ERR_N keeper's forward inverter. The other two cuts were run as patches of the schematic, kept under `benches/cuts/`, with `signoff sim signoff/ubslack.toml BENCH --schematic` on commit e60b646 with the patch applied. Both fail benches, so neither is taken.

| cut | patch | columns saved | result |
|---|---|---|---|
| INTA and INTB keepers as plain weak keepers of L = 0.8 um | `weak_keepers.patch` | 6 nfet columns of the detector half, for two gates 0.65 um longer | keeper passes; table1 case1 and case7 fail at ss_100C_1v60; window misses 2 inside cases at tt_025C_1v80 and 4 at ss_100C_1v60; errhold finds no INTA reset at tt_025C_1v80; fdm_setup misses 6 of 16 cases and covered is 0 |
| D0's stack three high | `d0_three_high.patch` | 1 column of the flip-flop half | fdm_setup's least margin is -10 ps at tt_025C_1v80, with 2 points missed, and 15 ps at ss_100C_1v60, against 25 ps |

## Benches on the schematic

Five decks judge the circuit, four through the locked rows and fdm_setup through the project's row fdm_setup_covered, on the schematic until the cell is drawn. The figures of table1, window and errhold are from `signoff sim signoff/ubslack.toml BENCH --schematic` on commits 5f84fb3 and bf0b373, those of fdm_setup are given under Forward-mode coverage, and the keeper bench's under Keepers.

| bench | figures | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| table1 (`benches/table1.sp`) | case0 to case7, each level of Table I reached or held, a held level shown for both earlier values | all 1 | all 1 |
| window (`benches/window.sp`) | ERR set when DN changes inside the window and clear when it changes outside, for each mode and edge of D, with each D edge placed by D0's delay from the same run | all 8 are 1 | all 8 are 1 |
| errhold (`benches/errhold.sp`) | held, cleared, cleared_under_error, release_after_close | all 1 | all 1 |
| keeper (`benches/keeper.sp`) | idle_us and the droop of INTA, INTB and ERR_N | not run | within the rows |
| fdm_setup (`benches/fdm_setup.sp`) | setup, offset and margin for each D edge, D slew and CK slew, and covered | 1 | 1 |

The D-M fault, `tests/faults/tms_d_m_swap.patch`, swaps D and M in the subcircuit line, and table1_case3 fails under it. The keeper fault, `tests/faults/keeper_inta.patch`, fails keeper_inta, and the coverage fault, `tests/faults/fdm_d0_cut.patch`, fails fdm_setup_covered.

table1 judges a level that a D edge sets from 1.5 ns after the edge, since D0 takes up to 0.7 ns at ss_100C_1v60.

### Release after the closing edge

errhold releases RN_ERR after the edge that closes the window by a limit chosen for each corner by the supply. The limit is the later reset of INTA and INTB after the closing edge, in either mode, times 1.5, rounded up to 10 ps. The deck measures the reset times in its own run and prints them. The resets follow ckb and ckd, so they count the clock pair's delay. The figures are from `signoff sim signoff/ubslack.toml errhold --schematic` on commit bf0b373.

| corner | FDM reset | BDM reset | release limit |
|---|---|---|---|
| tt_025C_1v80 | 190 ps | 156 ps | 290 ps |
| ss_100C_1v60 | 272 ps | 227 ps | 410 ps |

The characterisation of ub_tms_1 gives RN_ERR's removal in Liberty, and the bench's limit then comes from that one source.

## Benches on the extracted cell

Now that ub_tms_1 is drawn, signoff runs its benches on the netlist that it extracts from the layout, with 58.6 fF of wiring capacitance. The figures are from `signoff run signoff/ubslack.toml` on commit 4b507a9. Every bench passes at tt_025C_1v80, and the keeper bench passes at ss_100C_1v60, with droops of 0.92% on INTA, 0.38% on INTB and 2.90% on ERR_N. At ss_100C_1v60 table1 case0, case1, case6 and case7, the four inside cases of window, errhold's held and release_after_close, and fdm_setup_covered fail. They stay open in `signoff/pending` until the extracted cell is mended.

The wiring slows D0 and the resets of INTA and INTB to about twice their schematic values.

| figure | schematic, tt_025C_1v80 | extracted, tt_025C_1v80 | schematic, ss_100C_1v60 | extracted, ss_100C_1v60 |
|---|---|---|---|---|
| D0's delay, D rising and falling | 397 and 344 ps | 761 and 663 ps | 683 and 563 ps | 1305 and 1107 ps |
| later reset of INTA and INTB after the closing edge, FDM and BDM | 190 and 156 ps | 414 and 299 ps | 272 and 227 ps | 613 and 453 ps |
| fdm_setup's least margin | 35 ps | 60 ps | 100 ps | every case misses points |

errhold still releases RN_ERR at the schematic's limits of 290 and 410 ps, which now fall before the resets.

## Detection window on the schematic

The window bench (`benches/window.sp`) places its cases by the time at which DN changes and takes D0's delay from its own run. A first short run measures the delay from D to DN at half supply, for a rising and a falling D, and prints the two as d0_rise_ps and d0_fall_ps. Each D edge then starts earlier than its change of DN by the delay of its own polarity, so the cases keep their places against CK whatever the length of D0. ERR must be set when DN changes 0.8 ns or 1.2 ns after the edge that opens the window, and stay clear when DN changes 0.5 ns before the opening edge or 0.5 ns after the closing edge, in both modes and for both edges of D. The first stage runs from ckd, two inverters behind CK, and the old level of DN must then last long enough to flip INTA or INTB against its keeper, so the window on DN opens up to 0.5 ns after the clock edge at ss_100C_1v60. The inside cases lie beyond that. No inside case lies near the closing edge, so the bench does not find where the window closes.

| corner | d0_rise_ps, D rising | d0_fall_ps, D falling | window figures |
|---|---|---|---|
| tt_025C_1v80 | 396.7 | 344.4 | all 8 are 1 |
| ss_100C_1v60 | 683.1 | 562.9 | all 8 are 1 |

The figures are from `signoff sim signoff/ubslack.toml window --schematic` at each corner on commit 5f84fb3. In D's time the window opens before the clock edge, by the detection offset that the fdm_setup bench measures.

## Forward-mode coverage

In FDM every D edge must give either the new Q or a raised ERR. The fdm_setup bench (`benches/fdm_setup.sp`) sweeps one D edge across the CK rise with M low and RN_ERR high, for both edges of D, D slews of 0.01 and 1.5 ns and CK slews of 0.05 and 0.3 ns, 20% to 80%. Each case checks 51 points 20 ps apart, from 0.8 ns before the CK rise to 0.2 ns after it, and then bisects each boundary twice, to 5 ps. A point is read 2.5 ns after the later of the CK rise and D's edge. A 1.5 ns D at ss_100C_1v60 needed more than 1.6 ns, and the rest is kept for the extracted cell. Setup is the latest D edge with Q right and the offset the earliest with ERR high, both in ps before the CK rise at half supply, and the margin is the offset less the setup. The bench prints covered as 1 where every point of every case gives Q right or ERR high and every margin is at least 25 ps, and the project's row fdm_setup_covered requires it at both corners.

CK's max_transition in ub_tms_1's Liberty is 0.3 ns, the slowest CK slew that the bench covers. ERR's max_capacitance there is no greater than the load that the benches cover, given under Ports.

The figures are from `signoff sim signoff/ubslack.toml fdm_setup --schematic` on commit 5f84fb3, in ps. The signoff run of CI on commit b76ad55, with the sweep from 0.8 ns before to 0.2 ns after the CK rise and each point read 2 ns after its later edge, gave the same figures, and the plot is drawn from it. There each corner's session took 81 s on two cores.

| D edge | D slew (ns) | CK slew (ns) | setup, tt | offset, tt | margin, tt | setup, ss | offset, ss | margin, ss |
|---|---|---|---|---|---|---|---|---|
| rising | 0.01 | 0.05 | 50 | 175 | 125 | 95 | 340 | 245 |
| rising | 0.01 | 0.3 | 5 | 115 | 110 | 20 | 240 | 220 |
| rising | 1.5 | 0.05 | 145 | 260 | 115 | 365 | 605 | 240 |
| rising | 1.5 | 0.3 | 100 | 200 | 100 | 290 | 515 | 225 |
| falling | 0.01 | 0.05 | 60 | 125 | 65 | 90 | 230 | 140 |
| falling | 0.01 | 0.3 | 30 | 70 | 40 | 45 | 145 | 100 |
| falling | 1.5 | 0.05 | 370 | 435 | 65 | 480 | 620 | 140 |
| falling | 1.5 | 0.3 | 345 | 380 | 35 | 435 | 535 | 100 |

![Setup and offset of each case at both corners](fdm_setup.svg)

`python benches/fdm_setup_plot.py RUN` draws the plot from a signoff run's fdm_setup logs. `tests/test_fdm_setup.py` runs the deck against a behavioural stand-in of the cell whose setup and offset are set by construction, and holds the bench's readings, its margin limit, its least margin and its refusal of a hole or of a boundary outside the sweep against them. Every point is covered at both corners, and the least margin is 35 ps at tt_025C_1v80 and 100 ps at ss_100C_1v60, both for a falling D with CK at 0.3 ns.

Setup and offset move together with the D slew, since the flip-flop and the detector both take D from d2. A 1.5 ns D raises both by about 90 ps for a rising D and about 310 ps for a falling D at tt, since D0's first inverter follows a slow ramp slowly, most of all a falling one, whose switching point lies below half the supply even with the inverter's wide pfet. A CK at 0.3 ns delays ckb and ckd further behind CK's half-supply point, which moves the capture and the window's opening later together. Setup and offset then both fall, by 25 to 60 ps at tt, and the margin by up to 30 ps. The slow corner stretches D0's stages after d2, the four-high stack most, more than it stretches setup, so every margin is larger at ss than at tt.

The window bench measures D0's delay from D to DN in its own run. On commit 5f84fb3 it is 397 ps for a rising D and 344 ps for a falling D at tt_025C_1v80, and 683 and 563 ps at ss_100C_1v60. The window on DN opens after ckd's edge and the time that DN's old level needs to flip INTA or INTB, so the offset is the smaller part of D0's delay.

A four-high stack was chosen over a three-high one, which saves two devices but not a column, because the three-high stack left the falling-D cases short of the 25 ps margin at tt in runs of this bench on a copy of the schematic. Without the clock pair, a CK at 0.3 ns opened INTA's window late, since INTA's pull-up and pull-down then both conducted on the CK ramp, and the rising-D cases missed points. With both clock inverters at minimum width the margins were smaller and clock-to-Q longer.

The coverage fault, `tests/faults/fdm_d0_cut.patch`, cuts D0 after d2 to one minimum inverter. The window then opens after the master has closed. In `signoff sim signoff/ubslack.toml fdm_setup --schematic` on commit bf0b373 with the patch applied, every case misses 9 to 12 points at tt_025C_1v80 and 13 to 17 at ss_100C_1v60, the margins are -135 to -210 ps and -210 to -300 ps, and covered is 0 at both corners.

## Against the kit's flip-flop

`python benches/dfrtp_compare.py` simulates ub_tms_1 from its schematic and sky130_fd_sc_hd__dfrtp_1 from the kit's own SPICE netlist in one ngspice deck at tt_025C_1v80, so that schematic meets schematic. The clock-to-Q delays are taken at the middle point of dfrtp_1's Liberty table, an input slew of 122.5 ps and a load of 9.35 fF. Leakage is the mean over the four states of D and Q with CK low and the clears high. The energy per cycle is drawn from the supply over 8 cycles of a 5 ns clock, with D still or toggling once a cycle in the low phase of CK, and ub_tms_1 in FDM, where such a D raises no error.

Setup and sequencing overhead are taken at the middle point of dfrtp_1's Liberty setup tables, a CK slew and a D slew of 500 ps each, with the same load on Q, RN and RN_ERR high and ub_tms_1 in FDM. The kit's Liberty gives its setup arcs a violation_delay_degrade_pct of 10, so the setup is the latest D edge before the rising edge of CK for which clock-to-Q stays within 10% of its value with a long setup, both edges taken at 50%. The script finds it by bisection to better than 1 ps, for both cells in one ngspice session, between a setup of 2 ns, which must pass, and one of -0.5 ns, which must fail. The sequencing overhead adds to the setup the clock-to-Q with a long setup at the same slews, with Q rising for D rising and falling for D falling.

The figures are from the script on the schematic of commit c32a6d2.

| figure | ub_tms_1 | dfrtp_1 | ub_tms_1 / dfrtp_1 | dfrtp_1, kit Liberty |
|---|---|---|---|---|
| clock-to-Q, Q rising (ps) | 281.0 | 273.8 | 1.03 | 388.2 |
| clock-to-Q, Q falling (ps) | 258.7 | 267.6 | 0.97 | 417.9 |
| leakage (pW) | 158.0 | 63.4 | 2.49 | 10.3 |
| energy per cycle, D idle (fJ) | 72.1 | 16.5 | 4.38 | 40.5 |
| energy per cycle, D toggling (fJ) | 134.0 | 52.8 | 2.54 | 76.9 |
| setup, D rising (ps) | 62.7 | 78.0 | 0.80 | 85.0 |
| setup, D falling (ps) | 179.9 | 218.4 | 0.82 | 203.4 |
| sequencing overhead, D rising (ps) | 403.7 | 402.3 | 1.00 | |
| sequencing overhead, D falling (ps) | 499.4 | 532.4 | 0.94 | |

Neither netlist holds wiring or junction areas, so both run about 30% faster than the kit's Liberty, which was characterised from an extracted dfrtp_1. The library's goals are judged on extracted cells. On these schematic figures the sequencing overhead is within its goal of 1.15 times dfrtp_1's, while the leakage is over its goal of twice dfrtp_1's and the energy with D idle over its goal of three times.

The energy counts only what the cell draws from its supply. Every clocked gate of ub_tms_1 hangs on ckb or ckd, so the cell's supply now charges the clock load that the CK pin used to carry, and CK drives one inverter, as in dfrtp_1. With D still, ckb and ckd switch about 9 um of gate each cycle, and CK still drives INTA or INTB through a reset and an evaluate. The 12 devices that the clock pair and the longer D0 add, and the widened ones, raise the leakage. The kit Liberty's energy column adds the internal energy of CLK each cycle, and with D toggling half the rise and fall energies of D and Q and half of C V^2 for the load. Its leakage column does not follow the kit's models in ngspice, so only the ratio of the two simulated cells is of use there.

dfrtp_1's simulated setups lie within 9% of its Liberty, where its delays run 30% fast. A setup is the difference between the delays of D and of CK into the master latch, and the missing wiring slows both. The CK slew of 500 ps at this point is over the 0.3 ns that ub_tms_1's Liberty is to allow, so ub_tms_1's figures there show the trend rather than a characterised value. The kit Liberty's clock-to-Q table has no point at a CK slew of 500 ps, so its overhead is left out.

`tests/built/test_dfrtp_kit.py` holds dfrtp_1's simulated figures against the kit's Liberty at the same point, in the comparisons stage, and `tests/test_dfrtp_compare.py` tests the script's reading of its output and of the kit's setup tables. The energy that toggling D adds must agree within 15%, each clock-to-Q delay must lie between 55% and 100% of the Liberty value, and the setup for each edge of D between 60% and 140% of its own Liberty value.
