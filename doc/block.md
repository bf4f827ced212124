# The clock-path block

## Design

ub_mulmon is the block that proves the library in a routed design. It holds the clock path now. The Booth multiplier and the 16 ub_tms_1 cells that sample its product join it later, and take the clock from the same path.

| port | direction | function |
|---|---|---|
| CK | input | the clock |
| TRIM[14:0] | input | the ladder's thermometer code |
| LOW | input | low trims the high phase, high trims the low phase |
| BYPASS | input | high selects CK itself, low selects the trimmed clock |
| CKT | output | the selected clock |

CK drives A of stage 0 of the 16-stage ladder ub_ladder16, input CK of `duty_trim`, a ub_dutytrim_1, and input A1 of `clock_select`, a sky130_fd_sc_hd__mux2_1. The ladder's delayed clock CKD drives CKD of `duty_trim`, whose output drives A0. BYPASS drives S, and the mux drives CKT. The ladder is described in "The 16-stage ladder" and the trim cell in doc/ub_dutytrim_1.md. The TMS cells will take the mux's output through the clock tree, which holds their CK slew within the max_transition that doc/ub_tms_1.md gives for CK.

| register | width | clock | function |
|---|---|---|---|
| trim_q | 15 | rising edge of CK | holds TRIM and drives T of stages 0 to 14 |
| low_q | 1 | rising edge of CK | holds LOW and drives LOW of `duty_trim` |

The registers are kit flip-flops that synthesis infers from the RTL. The ladder's cells, the trim cell and the mux are instantiated, and synthesis keeps them as they stand.

TRIM, LOW and BYPASS are static configuration. TRIM and LOW are loaded while BYPASS is high, so that the registers change the ladder and the trim cell only while the mux passes the raw clock. BYPASS changes only while CK is stopped low and the ladder has settled.

## Ladder netlist

The ladder's Verilog is written from its netlist source at build time, so that the block and the ladder bench share one source. `python -m ubslack.structural netlists/ub_ladder16.spice ub_ladder16 build/block/src/ub_ladder16.v` reads the subcircuit and writes a structural module with named connections.

- Each instance's port order comes from the cell's schematic `cells/CELL.spice`, and its outputs from the cell's recipe `cells/CELL.toml`.
- The supply ports VGND, VNB, VPB and VPWR are dropped. A signal pin tied to VGND or VPWR becomes 1'b0 or 1'b1, which synthesis maps onto the kit's sky130_fd_sc_hd__conb_1 tie cell. Stage 15 has T at 1'b0 and RI at 1'b1.
- Ports numbered from 0, such as TRIM0 to TRIM14, become one bus, here TRIM[14:0].
- A port is an output where an instance output drives it, and an input otherwise.
- Every instance carries the keep attribute.

The generator stops with an error on an unknown subcircuit, an instance whose connection count differs from its cell's port count, a supply pin on any other net, a net with two drivers or none, a port that reaches no instance, and a missing or unreadable file.

## Constraints

| item | value |
|---|---|
| clock CK | 20 ns period |
| input delay of TRIM, LOW and BYPASS | 4 ns from CK |
| false paths | from the trim registers and low_q, and from BYPASS |
| CKT | no output delay, since it carries the clock |

The false paths follow from the configuration rule above, since neither the configuration registers nor BYPASS change the clock while it is in use. CKT is the only unconstrained endpoint.

## Build

`make block` removes `build/block`, writes the ladder's netlist and runs OpenROAD-flow-scripts on `block/config.mk` with `build/block` as its work folder, through detailed routing, the final report and the merged GDS. A failing step fails the stage, and no routed database of an earlier run is left behind.

| setting | value |
|---|---|
| platform | sky130hd, with the project's LEF, GDS and Liberty added |
| sites | unithd, with the ubslack_double rows added |
| die | 54.28 by 54.40 um |
| core | 43.24 by 43.52 um, 16 single rows and 8 double rows |
| taps | the platform's tapvpwrvgnd_1 at a 14 um distance |
| power grid | the platform's met1 rails, met4 and met5 straps at 27.14 and 27.2 um pitch |
| corners | tt (tt_025C_1v80) and ss (ss_100C_1v60) |
| port buffers | sky130_fd_sc_hd__buf_1 on the inputs, none on CKT |
| bounds | OR_SEED 1, 20 detailed routing iterations, the platform's counts elsewhere |
| threads | `nproc` |

Synthesis maps onto the tt set alone, the platform's Liberty and `lib/ubslack__tt_025C_1v80.lib`. OpenROAD times and repairs at both corners. The ss set is the kit's `sky130_fd_sc_hd__ss_100C_1v60.lib` from `$PDK_ROOT`, since the platform carries only tt, with `lib/ubslack__ss_100C_1v60.lib`.

The power grid step sets the double rows aside while pdngen runs and puts them back afterwards. pdngen lays its met1 rails along the edges of every row and takes the top edge of an unflipped row for VPWR. A double row's top edge is a VGND rail, so with the double rows in place every fourth rail came out as VDD over the cells' VGND, and the final report's connectivity check failed on VSS.

signoff's routed check reads `6_final.odb` and `6_final.gds` from `build/block/results/sky130hd/ub_mulmon/base`.

## Results

The figures are from the block stage of `.ci/run` on a fresh clone of commit ea5649b, under `taskset -c 0,1`. The slacks are those of the flow's final report, `build/block/reports/sky130hd/ub_mulmon/base/6_finish.rpt`, which times both corners with the extracted parasitics and gives the worst path over them.

| cell | count |
|---|---|
| ub_dlystage_1 | 16 |
| ub_dutytrim_1 | 1 |
| sky130_fd_sc_hd__dfxtp_1 | 16 |
| sky130_fd_sc_hd__mux2_1 | 1 |
| sky130_fd_sc_hd__conb_1 | 2 |
| sky130_fd_sc_hd__buf_1, port buffers | 17 |
| sky130_fd_sc_hd__clkbuf_8, sky130_fd_sc_hd__clkbuf_4 and sky130_fd_sc_hd__clkbuf_1, clock tree | 9 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 27 |

| figure | value |
|---|---|
| core area | 1,881.8 um² |
| utilisation after routing | 40%, 756 um² |
| detailed routing | no DRT-0073, 0 violations at the end |
| worst setup slack | 16.21 ns, at tt |
| worst hold slack | 3.47 ns, at ss |

The worst setup and hold paths run from TRIM inputs into their registers.

The whole stage took 91 s on two cores, of which the flow's steps took 45 s, with 6 s in detailed routing. signoff's routed check passes on this block, with the ub_dlystage_1 and ub_dutytrim_1 of the same commit.
