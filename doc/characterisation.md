# Characterisation

Every cell is characterised with ngspice on the netlist that `signoff extract` writes
(`build/extracted/CELL.spice`), because that is the netlist that signoff simulates again and
rebuilds when it plants a fault. `make char` runs one ngspice process for each arc, cell and corner,
plus one for the leakage of each cell and corner, and `make -j N` runs them side by side. Each job
has its own folder `build/char/CORNER/CELL/JOB/` with its deck, its log and a `result.tcl` file,
and each ngspice run uses one thread and seed 1.

## Cell description

Each cell has a `cells/CELL/cell.tcl` that sets the fields below.

| field | contents |
|---|---|
| `cell(name)`, `cell(library)` | the cell and the library it goes in (`ivlane` or `ivlane_ls`) |
| `cell(inputs)`, `cell(outputs)` | pin names |
| `cell(functions)` | output pin and its Liberty function, in pairs |
| `cell(arcs)` | one dict an arc: `related`, `output`, `sense` and, for a side input, `when` |
| `cell(slews)` | input transitions in ns, 20% to 80% |
| `cell(loads)` | output loads in pF |
| `cell(settle)`, `cell(settle_base)` | time that each edge is followed, in ns per pF of load and in ns (default 0.5 ns) |

## Measurements

Each grid point runs two transients, one for each input edge, and each starts from the operating
point of the input state before its edge. The input is a straight ramp whose time between the
library's slew thresholds is the table's slew, which is what signoff's `arcs` check drives. The
edge is followed long enough for the output to settle, and the job fails if the output is more than
1% of its swing from its level before or after an edge. The deck integrates by Gear with
`trtol=1 reltol=1e-4`, because the step may grow to a hundredth of a long settling window, and
trapezoidal steps that long ring in the source currents.

| figure | definition |
|---|---|
| delay | input crossing its threshold to output crossing its threshold |
| transition | output crossing the lower to the upper slew threshold (upper to lower when falling) |
| internal energy | VDD times the supply current integrated over the edge's transient, less the leakage of the input state that the edge ends in over that time, and less the load's CL x VDD x Vswing where the edge charges the load |
| input capacitance | charge that the input source delivers on one edge, over the swing; the Liberty value is the greatest over the grid |
| leakage | VDD times the supply current at the operating point of each input state |

Two hand calculations in `tests/char.test` hold these definitions. An ideal switch that charges
1 pF from 1.2 V up to 0.8 V must draw CL x VDD x Vswing (0.96 pJ) from the supply, and a cell made
of ideal switches, a 10 fF input capacitor and a 1 Mohm resistor must give the RC delays and
transitions, 10 fF of input capacitance and V / R of leakage, each within 2%.

## Thresholds and low-swing outputs

The library `ivlane` uses the kit's thresholds, 50% of VDD for delay and 20% to 80% for slew. The
library `ivlane_ls` holds the cells whose output swings between clamp levels, and a cell belongs
there when its entry in `signoff/ivlane.toml` gives `levels` for an output. At each corner the arc
deck measures the output's resting levels in both input states, fails if they lie outside the
`levels` bounds, and sets the output threshold half way between them and the slew thresholds at
20% and 80% of the swing, each rounded to a whole percent of VDD. The input threshold is the middle
of the input's own levels. Every arc of a library must come out with the same thresholds, because a
Liberty file has one set, and `char/liberty.tcl` fails otherwise.

| corner | low / high level of iv_lsdrv_4 (V) | input, output (%) | slew (%) |
|---|---|---|---|
| typ_1p20V_25C | 0.261 / 0.928 | 50, 50 | 33 to 66 |
| slow_1p08V_125C | 0.199 / 0.881 | 50, 50 | 31 to 69 |
| fast_1p32V_m40C | 0.286 / 1.031 | 50, 50 | 33 to 67 |

The levels in this table come from the arc decks of the extracted iv_lsdrv_4 in the run named
under Run time and grid. The clamps reach their resting level on the small
bias current of MU12 or MD12, so iv_lsdrv_4 follows each edge for 60 ns plus 250 ns per pF of
load. Its slews stop at 0.33 ns, because a slower input edge keeps the boost on past the clamp
level and X dips far below it (0.04 V at tt for a 7.6 ns input ramp into 0.4 pF), and takes about
1 us to climb back.

## Views

`char/liberty.tcl` writes `build/views/LIBRARY_CORNER.lib` with the kit's units, the thresholds
above and the operating conditions of the locked corners. `char/verilog.tcl` writes the specify block of
`build/views/CELL.v` from the typical Liberty, taking each arc's delays at the middle point of its
tables. `make update-views` copies the built views over the committed ones (`lib/` and `cells/`),
and `signoff run` holds the two equal through its `rebuilt` entries.

## Run time and grid

The grid is 5 slews by 5 loads for every cell. The table gives the time of one arc, 25 points and
50 transients, from `.ci/run` on a clean clone of commit 6c7480a on 2026-12-20, held to two cores
with `taskset -c 0,1`, where `make -j2 test` ran the jobs two at a time. The whole char stage took
467 s.

| corner | iv_buf_24 | iv_lsdrv_4 |
|---|---|---|
| typ_1p20V_25C | 14.6 s | 247.2 s |
| slow_1p08V_125C | 14.5 s | 305.8 s |
| fast_1p32V_m40C | 23.9 s | 190.4 s |

iv_buf_24 takes less time than with one transient a point (51 s at typ), because the Gear steps
grow through the settled part of each edge. iv_lsdrv_4 is slow because its extracted netlist is
large (the fingers of MU10 and MD10 are separate devices, with about 1,200 resistors of wiring)
and because each edge is followed for up to 1.6 us. The transient step is a fifth of the input
ramp, held between 5 ps and 10 ps through the edge. The characterisation stage may take 15 minutes
on 2 cores. Cells of the size of iv_lsdrv_4 cost about 4 minutes of that each, so the settling
time and the grid of such cells are shortened first if the stage outgrows its budget, and the
corners are kept.
