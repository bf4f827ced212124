# Characterisation

## Flow

`make liberty` runs `python -m ubslack.characterise`. For every cell that has a recipe `cells/CELL.toml`, and at every corner of `signoff/ubslack.limits.toml`, it simulates the netlist that `signoff extract` writes, `build/extracted/CELL.spice`, with the kit's models from `libs.tech/combined`. signoff's arcs check simulates the same netlist, so the tables and the check see one circuit.

The characteriser keeps its raw measurements in `build/characterise/CORNER/CELL.json` and writes `build/lib/ubslack__CORNER.lib` from them. `python -m ubslack.characterise --liberty-only` writes Liberty again from the saved measurements without simulating. The committed copies under `lib/` must agree with the built ones, which signoff's rebuilt check holds.

The recipe gives each output's function in Liberty syntax, in a `[function]` table. The arcs, their senses and the side states that sensitise each arc are derived from these functions. A function that is not unate in one of its inputs stops the characteriser, since it does not yet handle such arcs.

## Sessions

Loading the kit's models takes about 10 s per ngspice process, so each session runs many simulations. Every session has its own folder under `build/characterise/CORNER/CELL/`, runs ngspice with one thread, and starts every transient from a fresh operating point, so the grouping of simulations into sessions does not change any figure.

| session | simulates |
|---|---|
| first | leakage at each input state, the input pins, and the search for each output's maximum load |
| tables0, tables1, ... | the delay tables of every arc and side state, split evenly among the sessions |

The sessions of one stage run in parallel over the processors that the process may use, which `taskset` limits. The table sessions of a cell and corner are split so that all processors stay busy, and they start once the first sessions have given the load index.

## Measurements

All inputs are straight ramps from rail to rail, lasting the Liberty slew divided by 0.6. Delays are measured between the 50% points of input and output, and slews between 20% and 80% of the supply, as in the kit's Liberty.

| figure | method |
|---|---|
| slew index | seven points from 0.01 to 1.5 ns, a factor of about 2.3 apart |
| maximum load | the load at which the slower output edge reaches the maximum transition of 1.5 ns, with the largest input slew, found by a coarse sweep from 2 fF to 0.5 pF and then eight halvings of the bracket in log; it is written as max_capacitance |
| load index | seven points from 0.5 fF to the maximum load, a constant factor apart |
| delay and slew | one transient per edge, slew and load, at every side state that sensitises the arc; each table entry is the delay of the slowest side state, with the slew of that state |
| pin capacitance | the charge drawn from the input source over one edge, divided by the supply, at the third slew point and averaged over all states of the other inputs, for rise and fall apart |
| leakage | an operating point at each input state, with the current of VPWR and VPB times the supply |
| output energy | the supply charge over the edge's window times the supply, less the leakage of the state after the edge, and less the load's C V^2 when the output rises; taken from the side state whose delay the table holds |
| input energy | the same for an input edge in the states where no output switches, at each slew point, averaged over those states |

The window after each input ramp is 1.5 ns plus 7.5 ns times the load over the maximum load. The largest simulation step is 5 ps at the smallest load and grows to 50 ps at the maximum load.

## Stage time

On two cores, in `.ci/run` under `taskset -c 0,1` on the sources of commit 2c57b33, the liberty stage took 88 s for ub_dlystage_1 at both corners, in four ngspice sessions with 167 s of simulation between them. The two first sessions took 20 and 18 s and the two table sessions 62 and 68 s. Each session spends about 10 s loading the kit's models.

## Failures

The characteriser stops with a message, and writes no Liberty, when any of these occurs.

| case | message names |
|---|---|
| the extracted netlist or the kit's model library is missing | the missing file |
| ngspice is missing, exits with an error, or prints an error or a failed measurement | the session folder and the lines |
| a result line is garbled or missing | the line or the missing run |
| no coarse load reaches the maximum transition, or the first already exceeds it | the output |
| the search bracket is still wider than 1% after its eight halvings | the output and the bracket |
| an output is more than 2% of the supply away from its rail at the end of its window | the arc, slew and load |
| a table lacks a point or its index does not rise | the arc or the index |

## Verilog delays

`python -m ubslack.specify` writes the specify block of each cell's Verilog model from the typical Liberty in `lib/`. Each path delay is the entry at the third slew point and the fourth load point of the arc's cell_rise and cell_fall tables, and the block's first lines say so. The tests check that the committed model carries the block that the committed Liberty gives.

## Checks

The unit tests in `tests/test_characterise.py` and `tests/test_specify.py` run first in `make check`. The comparisons in `tests/built/` need the built netlist and Liberty, so `make check` runs them after the liberty stage, as the stage `comparisons`.

| figure | compared with | tolerance |
|---|---|---|
| pin capacitance of A, T and RI | gate area times the oxide capacitance of the kit's models, plus the gate overlap capacitance, from the schematic | a ratio of 0.8 to 1.6 |
| leakage at the least and the greatest state | a plain operating point of the extracted cell | 2%, and the two states at least 1.5 times apart |
| rise energy of Y from A at the first grid point | a plain transient of the extracted cell | 5%, and the fall energy more than 20% away |
| max_capacitance of Y and RO | the slower transition at the table's largest slew and load | 5% of 1.5 ns |
| the maximum-load search | the count of halvings printed in the session's log | exactly eight |
