# ubslack

ubslack is a library of SKY130 standard cells for in-situ timing monitoring. The cells sit in sky130_fd_sc_hd rows and abut the kit's own cells. The central cell is a timing-monitoring sequential, a flip-flop with a dynamic error detector that flags a late data transition in a forward and in a backward detection mode. The other cells make the trimmed clock that sets the detection window.

Today the library holds two cells.

| cell | function | inputs | outputs |
|---|---|---|---|
| ub_dlystage_1 | one stage of a thermometer-coded NAND delay ladder | A, T, RI | Y, RO |
| ub_dutytrim_1 | duty-cycle trim, the majority of CK, CKD and LOW | CK, CKD, LOW | Y |

The timing-monitoring sequential ub_tms_1 (inputs CK, D, RN, RN_ERR and M, outputs Q and ERR) has its schematic, its Verilog model, a double-height layout drawn in two halves and its benches, which run on the extracted cell. Its Liberty is not built yet, and its width and several benches at ss_100C_1v60 do not meet their rows yet, as `signoff/pending` lists.

## Tools

| tool | use |
|---|---|
| Magic | DRC, and extraction for LVS and parasitics |
| Netgen | LVS |
| KLayout | DRC with the kit's deck |
| ngspice | characterisation, and simulation of benches and models |
| sky130A | the process kit, under `$PDK_ROOT` |
| GNU make | the build |
| Python 3.11 | layout generation with lclayout 0.0.18, drawing from a layout source with the KLayout module, Liberty written with liberty-parser, and the tests, with the packages pinned in `pyproject.toml` and `requirements.lock` |
| OpenROAD-flow-scripts | synthesis, placement and routing of the block ub_mulmon, from `$FLOW_HOME` on platform sky130hd |
| signoff | the project's sign-off command |

Every tool is required, and a stage whose tool is missing fails. Make builds the Python environment in `.venv` from `requirements.lock` on first use, with `tools/venv.sh`, and builds it again when the pinned packages change. Make uses `.venv/bin/python` unless `PYTHON` names another interpreter.

## Commands

Both commands run from the repository's root of a fresh clone, with no other step.

| command | runs |
|---|---|
| `make` | layout, extraction, characterisation, the block and the study, then `signoff run signoff/ubslack.toml` |
| `make check` | the tests, then everything that `make` runs, with the comparisons of the characterised figures after the liberty stage |

`make check` is the test command. Each stage also has a target of its own (`layout`, `extract`, `liberty`, `comparisons`, `block`, `study`, `signoff`, `test`) and prints its wall time when it ends. Build output goes under `build/`. The characteriser is described in `doc/characterisation.md`.

## Sign-off

The library is signed off only when the last line of `signoff run signoff/ubslack.toml` reads SIGNOFF PASS. A last line of SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, and is not a sign-off. The signoff stage prints that list before it runs.

## Repository

| folder | holds |
|---|---|
| `cells/` | the cells' schematics, Verilog models, recipes, lclayout placements and layout sources |
| `tech/` | the layout generator's technology file for sky130A hd rows |
| `ubslack/` | the Python package that generates or draws and finishes the layouts, characterises the cells and writes Liberty and the Verilog delays |
| `netlists/` | netlists built from the cells, such as the 16-stage ladder |
| `lef/` | the committed LEF abstracts |
| `lib/` | the Liberty models, one file for each corner |
| `block/` | the RTL, constraints and flow configuration of the proving block ub_mulmon, described in `doc/block.md` |
| `signoff/` | the sign-off configuration, its limits and the pending list |
| `benches/` | the ngspice benches |
| `tests/` | the tests, with their own inputs in `tests/cases/` and inputs taken from elsewhere in `tests/fixtures/`; `tests/built/` holds the comparisons that need the built netlist and Liberty, and `tests/faults/` the patches of the planted faults |
| `tools/` | the script that builds the Python environment |
| `doc/` | the cell pages, the layout flow (`doc/layout.md`) and the design review table |
