# Layout generation

## Flow

A cell's layout is either generated from its schematic by lclayout 0.0.18, driven by the technology file `tech/sky130a_hd.py`, or drawn. A drawn cell has a layout source `cells/CELL.layout`, which the drawer `ubslack.drawer` reads. A double-height cell is drawn in two halves, from `cells/CELL.lower.layout` and `cells/CELL.upper.layout`. In every case the cell is then finished for the sky130_fd_sc_hd row. ub_dlystage_1 is generated, ub_dutytrim_1 is drawn from its layout source, and ub_tms_1 is drawn in halves. `make layout` runs `python -m ubslack.layout`, which does the following for each cell that has a recipe `cells/CELL.toml`. Steps 1 and 2 apply to generated cells, and the drawer takes their place in a drawn cell.

1. `ubslack.netlist` writes lclayout's input netlist from `cells/CELL.spice`. Device models lose the kit prefix, a special_nfet_01v8 becomes nfet_01v8 since lclayout reads a device as n-type only when its model name starts with n, and the body ports VNB and VPB are folded onto VGND and VPWR.
2. `ubslack.lclayout_run` runs lclayout on a copy of the committed placement `cells/CELL.place.json`, with the recipe's counts (`route_max_iter`, `place_max_candidates`), a memory limit and a fixed hash seed. lclayout's own netlist comparison is skipped because it names devices NMOS and PMOS and so never matches the kit's model names. signoff's lvs judges the finished layout.
3. `ubslack.finish` turns the generated or drawn cell into the library cell and writes `build/gds/CELL.gds`. The halves of a double-height cell are drawn until their crossings meet, finished one at a time as single-height cells, and joined by `ubslack.stitch` into `build/gds/CELL.gds`, as the Stitcher section describes.
4. `ubslack.lef` writes `build/lef/CELL.lef` from the finished GDS, and `build/lef/ubslack_site.lef` with the double-height site. Each port takes all the li1, mcon and met1 of its net, joined through mcon, poly or diffusion, so that only other nets' metal is an obstruction. The mcons are listed so that a block's router keeps its own mcons ct.2 from the cell's. The committed copies under `lef/` must equal these, which signoff's rebuilt check holds.
5. `ubslack.access` counts the access points of every signal pin, on the finished GDS and on the LEF, and the stage refuses a cell that falls short, naming the pin. The rule is given under Pin access below.

The same sources give the same layout on every run. lclayout orders its routing nodes through Python sets, whose order depends on string hashing and, through the hash of None, on where the interpreter is loaded. The driver therefore fixes `PYTHONHASHSEED` from the recipe and runs lclayout with address randomisation turned off (`setarch --addr-no-randomize`, from util-linux).

## Drawn cells

A cell is drawn where lclayout does not route it. lclayout routed none of 13 sequential and dynamic cells of 14 to 32 devices in the hd template ("lclayout runs on sequential and dynamic cells in the hd template", in the project's shared records), nor ub_dutytrim_1's 12 devices, so both ub_dutytrim_1 and the halves of ub_tms_1 are drawn. They are to come from lclayout once it routes them.

A drawn cell is written at its final place, with its prBoundary on the site grid, its devices, poly, licons, li1, mcons and met1, and an li1 label for each signal port on that port's li1. The rails, wells, implants, npc, markers and pins are left to the finisher, which takes the drawing without shifting or widening it. A source that the drawer refuses stops the build. The source states only the topology, so a resized device or a moved column needs no new coordinates.

## Drawer

### Design

The drawer draws one single-height piece of the hd template, with one diffusion strip or more in each row and the gate columns across both rows or in one row only. Its source names the nets and the order of the columns, and the drawer places them from left to right. Each column goes as far left as the kit's rules allow against everything already placed, which is a one-dimensional compaction. The devices, their widths and lengths come from the schematic `cells/CELL.spice`. The drawer checks its drawing for shorts and for the spacing rules of li1, poly, met1 and diffusion and for licon.11 before it writes the GDS, and the finisher and signoff then judge it in full.

### Source

The source is a TOML file. Its `columns` list the strips from left to right as nodes and gates in turn, with a break between two nodes where the strip ends. Gates are numbered from 1 and nodes from 0 in that order, across breaks.

| entry | states |
|---|---|
| `node` | the net of a source or drain node, or a pair of the n and the p net |
| `node`, `row` | `"n"` or `"p"` for a node with diffusion in that row only, which then takes one net |
| `node`, `contact` | `false` for a node between stacked gates, `"n"` or `"p"` for a contact in one row only, contacts in each row of the node otherwise |
| `node`, `lane` | a vertical li1 wire joining the node's contacts in both rows, or in the one row of a one-row node; `"left"` places it ahead of the node, in the break before a strip's first node |
| `node`, `jog` | a vertical li1 wire of the named net beside the node, which wires on several tracks end on as `lane I` |
| `node` or `gate`, `track` | `true` to stand the column on an li1 track of the finished cell, so that a port's contact or landing is an access point; on a node, `"lane"` stands its lane on a track instead |
| `gate` | the gate net, or a pair of the n and the p net for a transmission gate |
| `gate`, `row` | `"n"` or `"p"` for a column that holds an nfet or a pfet only |
| `gate`, `contact` | a poly contact on the row `bottom`, `middle` or `top`, moved sideways off its column where a neighbour needs it (`shift = "left"` or `"right"`), or centred over the next node and joined in poly to the next gate (`join = "next"`) |
| `gate`, `contacts` | the two contacts of a gate with split nets, as `n` and `p` |
| `break` | a diffusion break between the two nodes either side of it, in both rows, or with `row = "n"` or `"p"` in that row only |
| `step` | on a column or a break, its distance in um from the column before it, which fails if the rules need more; at the top of the source, the least step between neighbouring columns |
| `sites` | the cell width in sites, which fails if the columns need more |
| `[[wire]]` | an li1 wire of `net` on `track` 1 to 6, `between` two or more ends, each `gate K`, `gate K n`, `gate K p`, `node I n`, `node I p` or `lane I` |
| `[[met1]]` | a met1 row of `net` along the n or p mcon row over the listed `nodes`, or a met1 column over `node` joining its two rows |
| `[[met1]]`, `track` | a met1 wire of `net` on li1 track 1 to 6, `between` two or more ends as for `[[wire]]`, with an mcon on the li1 of each end |
| `[[crossing]]` | the li1 of `net` at the end `at`, taken as for `[[wire]]`, raised to the top of the row on an li1 track, where the stitcher joins it to the other half |

An end `node I n` or `node I p` is the contact of node I in that row, and its li1 runs along the column to the tracks of its wires. Every end of a wire must carry the wire's net. The body of a met1 wire is m1.1 wide, and only its landings over the mcons are 0.23 um tall. A gate's contact reaches the channel tracks only, so where a met1 wire runs on track 1 or 6 the gate's mcon lands on track 2 or 5 and met1 runs from there to the wire. A net crosses at most once in a source.

Each gate column asks for an nfet and a pfet, or the one device of its row, with its gate nets between the nets of the nodes either side. The drawer refuses a source that names a net which the schematic lacks, that asks for a device which the schematic lacks, or that leaves a device of the schematic undrawn.

### Halves

The drawer also draws one half of a double-height cell against the whole cell's schematic. Drawing a lower half, it leaves the devices that the source does not ask for undrawn instead of refusing the source. An upper half is matched against those devices only, and must draw each of them, so a device that the lower half has drawn cannot be drawn again. A half labels the cell ports that its devices use and the nets of its crossings, each crossing at its top.

A crossing stands on an li1 track of the finished cell, as far left as the rules allow. Its li1 ends li.3 below the middle li1 rail, which the stitcher cuts for it. The drawer can be told to hold a crossing no further left than a given x, which the layout stage uses to make the crossings of both halves meet.

### One-row columns and breaks

A column that holds one device leaves the other row to the nodes either side of it. Where both nodes have the same net in that row, its diffusion runs on under no gate. Where their nets differ, the row breaks under the column, and where one of them has no diffusion in that row, the strip ends. A one-row break cuts its own row and lets the other run on, so the nodes either side of it must have one net in that row. A node that ends a strip in a row needs its contact there.

The poly of an nfet alone runs from poly.8 below the n diffusion to poly.8 above the widest n device, or on to the far end of a contact pad that it reaches, and so never crosses the p diffusion. A pfet alone is drawn in the same way from the p side. The contact of an nfet alone sits on the row `bottom` unless the source names another, and that of a pfet alone on the row `top`.

A contact shifted left is placed before its gate, as far left as the rules allow but no further than the node before it. The gate then stands at the contact or to the right of it.

### Rows and levels

| item | y |
|---|---|
| n diffusion | from 0.235 um up, as wide as the widest nfet |
| p diffusion | down from its edge, as wide as the widest pfet |
| mcon rows | on the li1 tracks at 0.51 um and 2.21 um, where their met1 keeps m1.2 from the rails |
| diffusion contacts | as near their rail as licon.5c allows while their li1 still covers the mcon row |
| poly contact row `bottom` | licon.14 above the widest n diffusion near the gate |
| poly contact row `top` | below the widest p diffusion near the gate by the p-diffusion to poly licon spacing of the technology file |
| poly contact row `middle` | halfway between the two |
| wires | on the li1 tracks at y = 0.17 + 0.34 j um |

The p diffusion edge is at 2.46 um. Where the widest pfet would then come within difftap.8 of the nwell's lower edge, the edge rises as far as it needs to, up to 2.485 um, and a pfet that needs more stops the drawer.

Each gate has contact rows of its own. The diffusion near a gate is that of the nodes either side of it and either side of its neighbouring gates, and also of the gate after those where the gate's contact joins the next gate. Each node is as wide as the widest device beside it in its row, or as the narrowest device of its strip where it has none. A column of narrow devices can therefore hold the two contacts of a split gate while wider devices stand elsewhere in the row. A gate whose rows leave no room between them stops the drawer.

A wider device moves only its own diffusion edge and the contact rows of the gates near it. The columns stay where they are.

### Steps between columns

A poly contact draws a 0.27 by 0.33 um poly pad (licon.8 at its sides, licon.8a at its ends). Its li1 rises along the column to the tracks of its wires, and otherwise runs along the column where no wire of another net passes within li.3, or across it where one does. A supply node runs li1 to its rail, and a lane joins its node's two contacts.

| step | least value | rule |
|---|---|---|
| diffusion contact to gate | 0.215 um at L = 0.15 um | licon.11 |
| gate to gate over a node without contacts | 0.40 um at L = 0.15 um | poly.7, 0.25 um of diffusion between them |
| contact to contact across a break, in one row or both | 0.52 um | difftap.3, with licon.5a at the break side |
| li1 wire or lane to a poly contact's li1 beside it | 0.34 um | li.1 and li.3 |
| poly pad to any poly not joined to it | poly.2 between their edges | poly.2 |

The mcons and met1 landings of met1 wires belong to the columns that they land on, so they take part in the placement, and a column moves until its mcons keep ct.2 and its landings keep m1.2 from those of other nets. Where a node is wider than a device beside it, the wider diffusion stands poly.4 off that device's gate, and the two gates either side of the width step stay poly.4 plus the 0.25 um of Magic's poly.7 apart, which the kit's KLayout deck does not check.

Where a lane passes a poly contact in the next gate column, the lane or that column moves to 0.34 um from the contact, and elsewhere the step is the least that the rules allow, or the source's `step` where it is larger. At `step = 0.23` the columns keep the half pitch of the li1 tracks.

### Cell box

The drawing is moved right until every shape keeps half its spacing rule from the left edge, so that the diffusion keeps half of difftap.3 from the neighbour's. The width is the next whole number of sites that keeps the same margin on the right. A met1 column stands on the nearest li1 track, so that its mcons are access points.

## Technology file

The technology file maps lclayout's layers onto the kit's. lclayout's metal1 is li1, its via1 is mcon, its metal2 is met1, and all its contacts are licon1. Each width, spacing and enclosure is listed with the kit rule it comes from, in `width_rules`, `spacing_rules` and `enclosure_rules`, and the file's value is the kit minimum unless the entry gives a larger one. `python -m ubslack.techrules` draws each rule at the file's value and 5 nm past it in one layout, runs the kit's sky130A_mr.drc once, and prints the table of results. The test suite runs it.

The template values are those of the hd row.

| item | value |
|---|---|
| row height | 2.72 um |
| gate pitch | 0.46 um |
| li1 tracks | x = 0.23 + 0.46 k um and y = 0.17 + 0.34 j um in the finished cell |
| routing lines in y | the tracks, the rails, and 1.02 and 1.70 um in the channel between the rows |
| routing layers | li1 and poly in both directions, met1 in both directions at a higher cost |

Several values are more conservative than the kit's rule, because lclayout's spacing model needs them.

| entry | value | reason |
|---|---|---|
| gate_extension (poly.8) | 0.155 um | lclayout keeps a gate end clear of the nearest source or drain contact by poly.4 plus the contact's diffusion enclosure, which at 0.13 um blocks that contact row |
| diffusion enclosure of licon (licon.5c) | 0.06 um on every side | lclayout draws enclosures square, and 0.06 um on every side also meets licon.5a |
| poly enclosure of licon (licon.8a) | 0.08 um on every side | as above, for licon.8 |
| p-diffusion to poly licon | 0.235 um | Magic holds a poly licon in the psdm band this far from p-diffusion (licon.9 with psdm.5a) |
| met1 spacing (m1.2) | 0.24 um | lclayout draws the met1 rails 0.17 um wide, and the finisher widens them to 0.48 um |
| mcon to met1 not drawn by lclayout | 0.355 um | lclayout checks a new mcon only against the rails it drew, so the mcon's met1 cover is kept m1.2 from the widened rail |

lclayout may place an mcon anywhere on its routing grid, whose x pitch is half the track pitch and whose y lines include the two channel lines. Such an mcon lies within ct.2 of the track points beside it, where a block's router lands its own mcon on a pin, so `ubslack.lclayout_run` makes an mcon off the li1 tracks cost four times as much.

lclayout spaces a via only from the wires of other nets, never from another via's cover. Two poly licon covers 0.33 um wide in neighbouring columns, 0.46 um apart, would then break poly.2. `ubslack.lclayout_run` adds that conflict to lclayout's router before it runs, for any two poly licons closer than the cover width plus poly.2 in both x and y. The two channel lines at 1.02 and 1.70 um give such covers in neighbouring columns room to lie 0.54 um apart in y.

lclayout never draws a well tap, because its tap implants are not routing layers. The rows rely on the kit's tapvpwrvgnd_1 columns.

## Finishing

The finisher adds what lclayout does not draw and never moves a device or a wire that lclayout drew.

| step | result |
|---|---|
| placement | the generated cell sits whole, 0.23 um in from the left edge of a cell one site wider, which puts its gate columns on the li1 tracks and keeps diffusion 0.315 um from both side edges; a drawn cell stays where it is drawn |
| rails | met1 0.48 um and li1 0.17 um wide, centred on y = 0 and y = 2.72 um, joined by mcons on the tracks |
| li.5 | each li1 cover of a licon is lengthened by 0.08 um at both ends of one axis where li1 does not already reach that far, choosing the axis that keeps li.3 to other nets |
| notches | narrow notches inside a poly, li1 or met1 shape are filled, unless the fill would come near another shape or near diffusion |
| npc | a box 0.1 um round each poly licon, run out to a side edge of the cell that it comes nearer than npc.2, where it meets the band that the kit's cells draw from edge to edge, with boxes closer than npc.2 joined into their bounding box, which must keep licon.4 to every licon on diffusion |
| wells and implants | the kit's nwell, nsdm, psdm and hvtp bands |
| markers | areaid.standardc and prBoundary over the cell box |
| pins | each signal pin is a 0.17 um li1 square on a track point inside the net's li1 where an mcon's met1 landing keeps m1.2 from other nets' met1, with a short li1 stub where the net reaches no such point; VPWR and VGND are the met1 rails; VPB and VNB are labelled on nwell and pwell |

A step that cannot be done cleanly stops the build with the place that failed, and the layout is not written.

A label whose name is not a signal port is dropped, unless the caller asks for it to be carried. A carried label stays where it is, on its li1 and without a pin, which is how a half keeps the names of its internal crossing nets for the stitcher.

## Double-height cells

A double-height cell is two single-height halves, the upper one mirrored about y = 2.72 um so that both share the VPWR rail there. `ubslack.lef` reads the site from the cell's height. A height of 2.72 um gives unithd as before, 5.44 um gives ubslack_double (0.46 by 5.44 um, SYMMETRY X Y), and any other height stops the build. Each rail is the met1 across the cell on its row boundary, and the met1 label on it must name the expected net, so a missing or wrongly labelled rail also stops the build.

| pin | LEF of a double-height cell |
|---|---|
| VGND | the met1 rails at y = 0 and 5.44 um, one PORT for each rail unless the cell joins them |
| VPWR | the met1 rail at y = 2.72 um |
| VPB | the nwell under the VPB label, one band from 1.305 to 4.135 um, as in the kit's double-height hd cells |
| VNB | a pwell strip under each VGND rail, one in each half |
| signal | the metal of every label of the pin, one PORT for each piece that the cell does not join |

A router takes the PORTs of one pin as joined inside the cell. A signal labelled in both halves must therefore be joined in the cell's own metal, which LVS judges.

### Stitcher

`ubslack.stitch` builds a double-height cell from its two halves, each drawn and finished as a single-height hd cell. The lower half stays where it is and the upper half is mirrored about y = 2.72 um, so that the VGND rails lie at y = 0 and 5.44 um and both halves share the VPWR rail at y = 2.72 um. The result is one flat GDS cell named as the whole cell, with its prBoundary and areaid.standardc over the double height, and `ubslack.lef` writes its LEF. A half whose prBoundary is not one row high, or lies off the site grid, stops the stitcher, and so does a half that cannot be read.

Both halves take the width of the wider one. The narrower half is padded on its right with the finisher's template, which is the li1 and met1 rails with their mcons on the tracks, the nwell band with its overhang, and the nsdm, psdm and hvtp bands. The rail labels and pins, VPB on the nwell at the middle rail and VNB at each VGND rail are drawn again for the whole cell.

A net that both halves use is joined by a crossing, a vertical li1 wire 0.17 um wide at a given x that runs from the net's li1 nearest the middle rail in one half to the same in the other. It passes through a cut in the middle li1 rail, under the met1 VPWR rail, and never on met2. The finisher ties that li1 rail to met1 once for a single-height cell, so the stitcher cuts the rail after finishing, drops the mcons in the cut and keeps the others.

| rule | crossing |
|---|---|
| li.3 | the cut is 0.51 um wide, centred on the wire, so that each end of the rail keeps li.3 from the wire |
| cell edge | the cut stops short of both side edges, so that the neighbour's rail keeps li.3 from the wire |
| tie | every piece of the middle li1 rail holds a whole mcon to the met1 rail |
| li.6 | every piece of the middle li1 rail keeps the least area |
| li.1, li.3 | the wire keeps li.3 from every other net, and the net with its wire has no neck or notch below li.1 or li.3 |

A crossing that breaks one of these stops the stitcher with the crossing's net and x and the rule, and so do two crossings whose cuts leave no rail between them. Crossings are given as a list of nets and x positions, or found from the labels. A found crossing takes, for each name labelled in both halves, the li1 track where the wire is shortest among those that meet the rules. A given crossing must name a net labelled in both halves, and each name labelled in both halves must have a crossing. When the whole cell's signal ports are given, the labels and pins of other nets are dropped, so that an internal net between the halves is no pin of the cell, and a name dropped in this way needs no crossing.

    python -m ubslack.stitch ub_tms_1 --lower LOWER.gds:CELL --upper UPPER.gds:CELL --out build/gds/ub_tms_1.gds \
        --cross NET@X --ports CK,D,RN,RN_ERR,M,Q,ERR

Without `--cross` the crossings are found from the labels, and `--no-crossings` stitches the halves with none. X is in um.

The layout stage builds a cell as double-height when it finds `cells/CELL.lower.layout` or `cells/CELL.upper.layout`. Both sources are drawn against the whole cell's schematic `cells/CELL.spice`, and a cell that also has `cells/CELL.layout` stops the build.

1. The drawer draws the lower half, leaving undrawn the devices that its source does not name, and then the upper half from those devices only. A device that neither half draws, or that both name, stops the build.
2. Drawing both halves is one round. In each round the upper half's crossings are held no further left than the lower half's, and from the second round on the lower half's are held no further left than the upper half's of the round before. The rounds end when every crossing stands at the same x in both halves. A cell whose crossings still stand apart after four rounds stops the build, naming the nets and both x positions, and so does a net that crosses in one half only.
3. Each half is finished as a drawn single-height cell. The finisher draws pins for the cell's ports that the half labels and carries the labels of internal crossing nets.
4. The stitcher joins the finished halves into `build/gds/CELL.gds`, with the crossings at the x where both halves placed them and with the cell's signal ports, so that the internal nets lose their labels.

The LEF and the access checks then follow as for any cell. The halves stay in `build/drawn/CELL/`.

| file | holds |
|---|---|
| `CELL.lower.gds`, `CELL.upper.gds` | each half as the drawer drew it |
| `CELL.lower.finished.gds`, `CELL.upper.finished.gds` | each half finished as a single-height cell |

## Pin access

A cell is of use only if the detailed router can land on each of its signal pins. An access point is a li1 track point (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j in the cell) where an mcon lies wholly inside the pin's li1, keeps ct.2 from every mcon that the cell draws or is one of them, and has at least one of its two met1 landings m1.2 from the met1 of every other net, rails included. The landings enclose the mcon by 0.03 um on one axis and 0.06 um on the other (m1.4 and m1.5), so they measure 0.23 by 0.29 um, long in x or long in y. Points are counted in R0 and in MX, the two orientations that a row gives a cell.

| requirement | reason |
|---|---|
| every signal pin has at least one access point in each orientation | the router has no other way onto the pin, and stops with DRT-0073 where a pin has none |
| in each orientation, one access point can be chosen for every pin at once with all their landings m1.2 apart | landings on track points 0.34 um apart in one column come within 0.05 or 0.11 um of each other, so two pins that have only such points cannot both be reached, and the router chooses one point for each pin of an instance together |

`python -m ubslack.access CELL --lef lef/CELL.lef` prints each pin's access points in both orientations.
