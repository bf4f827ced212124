Design review findings
======================

This table follows the findings R1 to R14 of "Design review of the plan" in the library's own terms. For each finding it gives the case that fails, the severity, the fix in the project and the test or run that covers it. A cover marked "not yet built" belongs to a later step of the work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 0.36 um nfet named sky130_fd_pr__nfet_01v8 stops ngspice with "could not find a valid modelname", and Magic would extract it as sky130_fd_pr__special_nfet_01v8, so LVS would fail on the device kind.
     - high
     - Schematics name nfets under 0.42 um sky130_fd_pr__special_nfet_01v8, and ubslack.netlist hands them to lclayout as nfet_01v8.
     - tests/test_schematic_op.py (the .op of ub_dlystage_1 at tt_025C_1v80 and ss_100C_1v60, and the narrow nfet case that must fail), and signoff's lvs.
   * - R2
     - At ss, 1.60 V and 100 C, two series minimum pfets writing INTA against one minimum keeper nfet reach only 0.06 V, far short of the 0.75 V trip point.
     - high
     - In ub_tms_1 the low sides of the INTA and INTB keepers are conditional, their hold path cut by the inputs that turn on the pfet pull-up, and ERR_N's low side runs through the RN_ERR foot. The high sides are single minimum pfets, which the 0.65 um nfet writers overwrite (doc/ub_tms_1.md).
     - The table1, window and errhold benches at ss_100C_1v60 and tt_025C_1v80 on the schematic, and tests/test_writability.py, a DC case at ss_100C_1v60 for each network against its keeper at full strength, with INTA's level held once against a hand estimate from the keeper's saturation current.
   * - R3
     - About 1,600 TMS simulations a corner, each loading the models in its own ngspice process, take hours on two cores.
     - high
     - The characteriser runs one session per table or bisection, bisects coarse then fine for a fixed count of steps, and keeps raw measurements so that Liberty is rewritten without simulation.
     - The characterisation stage's wall time and session count, printed by ``make liberty`` and measured on two cores (doc/characterisation.md).
   * - R4
     - lclayout 0.0.18 crashes in notch filling under KLayout 0.30.12, and its placer was still placing at 11 GB for 44 devices.
     - high
     - KLayout is pinned at 0.29.12, every cell over about 20 devices has a committed placement file, every run has count and memory limits and a fixed hash seed, and a half too large for the placer is built as two abutted pieces.
     - CI, which generates every cell from source with lclayout 0.0.18 under KLayout 0.29.12, with the committed placement file and the count and memory limits.
   * - R5
     - In BDM the circuit flags an edge arriving t after launch once T/2 falls below t + t0, but a model that keeps the D0 offset only as a timing check waits until T/2 falls below t, so every endpoint of the sweep lands 2 to 4 steps off.
     - high
     - The ub_tms_1 model delays DN by the detection offset, a parameter of cells/ub_tms_1.v until the Liberty file carries it. The sweep counts the offset against the edge that opens the window, and the window bench's offset is compared once with Liberty.
     - The window bench on the schematic for the circuit's offset. A sweep of one excited path of known OpenSTA delay, which must land within one step (not yet built).
   * - R6
     - A double-height TMS wider than 13.34 um (29 sites) cannot sit between tap columns that alternate 13.8 um apart in neighbouring rows.
     - medium to high
     - ub_tms_1 is built from two balanced halves of at most 29 sites.
     - tms_width, which fails on the drawn cell at 43 sites and stays open in ``signoff/pending``, and an early block run that places TMS cells between the kit's taps (not yet built).
   * - R7
     - In any one stopped-clock state only one of INTA and INTB floats, so with D low a missing INTA keeper goes unseen.
     - medium to high
     - The keeper bench idles in four states (each mode with D low and high) and holds ERR_N high and low, and reports the worst droop of each node.
     - The keeper bench (``benches/keeper.sp``), whose four idles at ss_100C_1v60 let INTA and INTB each float in two, and the keeper fault, which fails keeper_inta on the schematic (doc/ub_tms_1.md).
   * - R8
     - Changing M while RN_ERR is low leaves the new mode's error condition on INTA and INTB, so the discharge stack fights the precharge pfet and ERR_N settles near mid-rail.
     - medium
     - The ERR_N discharge network has a foot nfet gated by RN_ERR.
     - errhold_cleared_under_error on the schematic at tt_025C_1v80 and ss_100C_1v60, and signoff's logic check once ub_tms_1 has Liberty.
   * - R9
     - After a BDM error, an RN_ERR release just after the CK rise, before INTA and INTB are reset, discharges ERR_N again from the old window.
     - medium
     - RN_ERR has recovery and removal against both window edges in each mode.
     - errhold_release_after_close on the schematic at tt_025C_1v80 and ss_100C_1v60, and signoff's arcs on the Liberty constraints once ub_tms_1 is characterised.
   * - R10
     - With all 16 stages on TRIM[15:0], the all-ones pattern never turns the edge, so the delayed clock is constant.
     - medium
     - The last stage has T tied low, TRIM[14:0] gives codes 0 to 15, and the ladder fault sits on a stage below the last.
     - The design of ub_dlystage_1, which turns the edge whenever T is low. The ladder bench, which measures all 16 codes at both corners (ladder_codes), and the ladder fault on stage 5, which ladder_codes catches (doc/ladder.md).
   * - R11
     - A code adds one forward and one return NAND of 48 to 60 ps each at tt, so 16 codes span under 2 ns, and the bench did not print the mean_step_ps that the stretch row reads.
     - medium
     - The forward NAND of each ub_dlystage_1 has its A input stacked two high, which makes it the delay element of the forward path, and the ladder bench prints mean_step_ps.
     - The design of ub_dlystage_1. ladder_step at tt, a stretch row, printed by the ladder bench and met at 249.9 ps on the extracted cell (doc/ladder.md).
   * - R12
     - At ss the ladder is about twice as slow, so a code near half the period leaves a trimmed phase shorter than the TMS's minimum pulse width.
     - medium
     - The datasheet gives the legal codes for each corner and period, and the trim bench runs at both corners. doc/ub_dutytrim_1.md states the rule for a legal code.
     - trim_high_falls and trim_low_falls at a 20 ns period, met at tt_025C_1v80 and ss_100C_1v60 on the extracted cells (doc/ub_dutytrim_1.md).
   * - R13
     - The FDM and BDM limiting networks are near mirror images, so pulse widths swapped in Liberty may stay within signoff's 30% disturbance margin and pass arcs.
     - medium
     - The Liberty writer's own test against the saved measurements catches the swap. A miss by arcs stays listed, and the circuit is not changed to make it visible.
     - Two [[fault]] entries for the swapped widths (not yet built).
   * - R14
     - A 1000 us keeper idle at a 1 ns step takes 7.5 min, a rule test with one deck run per rule runs the kit's deck about 90 times, Icarus drops INTERCONNECT delays without -ginterconnect, and the stage budgets filled all 60 min.
     - low to medium
     - The keeper deck sets a 1 us step limit for the idle, all rule cases go in one layout and one deck run, Icarus runs with -gspecify and -ginterconnect, and the budget totals 45 min.
     - tests/test_tech_rules.py for the rule cases in one layout and one deck run. The keeper bench and the one-path SDF comparison of the sweep study (not yet built). The wall time that CI prints for each stage.

Second round
------------

The second round of "Design review of the plan" raised R15 to R19, after pin access, the routed clock-path block and the drawn TMS halves entered the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - In BDM after an error, INTA = 1 and INTB = 0 stand until the reset in the CK-high phase ends, so an RN_ERR release just after the closing edge turns the foot on and ERR_N discharges again.
     - high
     - The errhold bench releases RN_ERR at the removal limit against the closing edge, measured for each corner on the schematic as the reset time plus a stated margin, until Liberty carries that limit.
     - errhold_release_after_close at tt_025C_1v80 and ss_100C_1v60 on the schematic, with the reset times and margins of doc/ub_tms_1.md. The extracted run comes with the layout.
   * - R16
     - A project test of a cell's Verilog model against its transistors repeats signoff's logic check, and a ``vectors`` list for ub_tms_1 would stop arcs from simulating its constraints.
     - high
     - The project keeps no model test of its own. The truth-table test of ub_dlystage_1's model was removed, and whether ub_tms_1 needs ``vectors`` is settled at its characterisation.
     - signoff's logic, which runs the model and the extracted transistors of ub_dlystage_1 and ub_dutytrim_1 today, and of ub_tms_1 once its Liberty exists. Its item for ub_tms_1 stays in ``signoff/pending`` until then.
   * - R17
     - Repair at a fast corner and the short-path constraint of C2 need Liberty that release 1 does not make, and the flow's platform carries only the tt Liberty.
     - medium to high
     - The block is timed and repaired at tt_025C_1v80 and ss_100C_1v60, with the kit's ss Liberty taken from the kit. The fast-corner part of C2 moves to the next release's corner set, as block:fdm_hold and block:corners in ``signoff/pending`` say.
     - The timing reports of the clock-path block at both corners, written by ``make block`` (doc/block.md).
   * - R18
     - Ten minutes for all cells at two corners cannot hold ub_tms_2 beside ub_tms_1, at about 9 minutes each on two cores.
     - medium
     - The characterisation budget is set again from the session counts and rates measured on ub_tms_1, before ub_tms_2 is characterised, with the total kept under 60 minutes.
     - The characterisation stage's wall time under ``taskset -c 0,1`` once ub_tms_1 is characterised (not yet built).
   * - R19
     - The keeper fault's patch removes INTA's keeper from the schematic only, so once the layout lands the extracted netlist still holds the keeper and the fault is missed or fails to build.
     - medium
     - The layout of ub_tms_1 extends the patch to the layout source and rebuilds only ub_tms_1 in the fault's copy.
     - The layout of ub_tms_1, which extends ``tests/faults/keeper_inta.patch`` to the layout source. Until then the patch changes the schematic only and says so in its first lines.

Third round
-----------

The third round of "Design review of the plan" raised R20 to R23 against the layout step. R22 concerns the benches on the extracted cell and comes with them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - The LEF writer wrote SITE unithd and found rails at y = 0 and 2.72 um only, so a 5.44 um cell would get its top VGND rail as an obstruction, VPB on one nwell band and VNB on the bottom rail only.
     - high
     - ``ubslack/lef.py`` takes the site from the cell's height, puts both outer rails in VGND and the middle rail in VPWR, takes VPB from the nwell under its label, one band from 1.305 to 4.135 um in a double cell, and puts VNB under both VGND rails (doc/layout.md).
     - The double-height tests of tests/test_lef.py on a 5.44 um cell stitched from a finished cell and its mirror image, with a height of neither row count, a missing top rail and a wrongly labelled rail that must fail. signoff's lef, abutment and rebuilt on ub_tms_1's LEF, on the site ubslack_double. The block's routing of ub_tms_1 (not yet built).
   * - R21
     - A drawn 26-device flip-flop took 22 sites for 13 columns and 3 breaks, since li1 steps beside poly contacts are 0.34 um and not 0.23 um, so a count of one site a column misses about four sites.
     - high
     - The split of ub_tms_1 gives each half's columns, breaks and middle-rail crossings, and the sites both by columns and at the recorded flip-flop's rate of 0.34 um steps (doc/ub_tms_1.md). The halves are drawn by the drawer, detector half first, and the circuit is cut in the stated order if a half is wider than 29 sites.
     - The split table and the drawn widths in doc/ub_tms_1.md (Layout), the two cuts run on the schematic, which fail benches (Circuit cuts), and tms_width, which fails at 43 sites and stays open.
   * - R23
     - ub_tms_1 would first be placed only after its full characterisation, and ``signoff run --early`` runs only on a block configuration, which this library does not have.
     - medium to high
     - The block grows to ub_mulmon right after the layout, with a first Liberty of ub_tms_1 that carries its delay arcs, and the full characterisation follows.
     - signoff's routed with ub_tms_1 placed between the kit's taps in ub_mulmon (not yet built).

Fourth round
------------

The fourth round of "Design review of the plan" raised R24 to R28, after a sweep study on the schematic showed that D0's length alone does not close forward-mode coverage and the flip-flop moved onto D0's shared stages.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - A four-high stack as D0's last stage drives DN with about a quarter of an inverter's current, and at ss its slow edge failed table1, window and errhold.
     - high
     - DN is driven by a plain inverter. The four-high stack sits between an inverter after d2 and the DN inverter, and the clock pair ckb and ckd drives every clocked device, so that a slow CK moves the flip-flop and the window together.
     - fdm_setup_covered at both corners on the schematic, every margin at least 25 ps, and table1, window and errhold at both corners on the schematic (doc/ub_tms_1.md).
   * - R25
     - The circuit that covers has 80 devices, which at 1.18 devices a site would need 67.8 sites against the 58 of two halves.
     - high
     - The split counts columns, diffusion breaks and middle-rail crossings for each half, 29 sites each by columns, with the mode inverter moved to the detector half. At the recorded flip-flop's rate of 0.34 um li1 steps the halves would need 35 and 36 sites, so a drawn half that comes out wider is cut in the order that the layout work sets, and the benches run again.
     - The split table in doc/ub_tms_1.md, with the drawn halves of 43 and 41 sites beside it, and tms_width, which fails at 43 sites and stays open.
   * - R26
     - Feeding the master from the D pin again leaves margins within a sweep step of zero at ss, so that fault might not be caught.
     - medium
     - The coverage fault cuts D0 after d2 to one minimum inverter, so that the window opens after the master has closed.
     - ``tests/faults/fdm_d0_cut.patch`` in signoff's faults, under which fdm_setup_covered fails at both corners.
   * - R27
     - A fine sweep of 8 cases at 2 corners, run again in the fault's copy, would fill the sign-off stage.
     - medium
     - The bench checks 51 points 20 ps apart in each case, from 0.8 ns before the CK rise to 0.2 ns after it, and bisects each boundary twice, to 5 ps. It moves its sources with ``alter`` in one ngspice session, so the models are read once a corner, and ends each transient 2.5 ns after the later of the CK rise and D's edge.
     - The bench's time in the sign-off stage's wall time, which CI prints.
   * - R28
     - In the block in FDM, P[0] settles inside the high phase that launched it, so ERR[0] rises on correct data.
     - medium
     - The block's function test runs in BDM, and FDM in the block stays under block:fdm_hold in ``signoff/pending``.
     - The Icarus function test of ub_mulmon with ERR low throughout in BDM (not yet built).

Later cases
-----------

A second reading of the plan raised four cases. C1 is covered by the fdm_setup bench and its fault. The others concern parts that are not built yet, so none of them has been simulated. The rule each of them calls for is written into that part's row in ``signoff/pending``, and the check that will show it is listed there as a bench or block step.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - rule for the part
     - check
   * - C1
     - In FDM with RN_ERR high, a D edge that misses the flip-flop's setup time can reach DN too late to show two levels in the high phase, so Q is wrong and ERR stays low.
     - The FDM detection offset exceeds setup for both D edges at every corner and slew.
     - The fdm_setup bench, whose fdm_setup_covered is 1 at tt_025C_1v80 and ss_100C_1v60 on the schematic with every margin of offset over setup at least 25 ps, and the coverage fault ``tests/faults/fdm_d0_cut.patch``, under which it fails (doc/ub_tms_1.md, "Forward-mode coverage").
   * - C2
     - In the block in FDM at a long period, short paths such as P[0] settle inside the window that the same edge opens, so ERR fires on correct data.
     - An FDM high phase is chosen and the least delay to every TMS D pin is constrained beyond it at the fast corner.
     - block:fdm_hold, the routed block simulated in FDM at a relaxed period with no ERR (not yet built).
   * - C3
     - A ub_tdet_1 pulse at its largest load can end before it discharges the dynamic node of ub_dynor10_1, so a transition is lost.
     - The ub_tdet_1 pulse exceeds the least input pulse of ub_dynor10_1 at every corner.
     - bench:pulse_chain, one edge of either polarity through both cells sets Y (not yet built).
   * - C4
     - Raising LOW while the clock runs switches ub_dutytrim_1 from AND to OR while CKD is still high, which makes an extra clock pulse of any width.
     - LOW and TRIM change only while BYPASS is high, and BYPASS changes only with CK stopped low and the ladder settled, as doc/ub_dutytrim_1.md and doc/block.md state.
     - block:clock_change, the block simulation of this sequence checking for extra clock edges (not yet built).
