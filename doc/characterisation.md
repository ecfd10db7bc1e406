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

The levels in this table come from the characterisation of the extracted iv_lsdrv_4 in
`make char` at the commit that adds its layout. The clamps reach their resting level on the small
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

The grid starts at 5 slews by 5 loads. The table below gives the time of one arc of iv_buf_24, the
largest cell drawn so far (60 transistors, 244 resistors and 33 capacitors after rc extraction),
with 25 points.

| corner | one arc, 25 points | per point |
|---|---|---|
| typ_1p20V_25C | 51.2 s | 2.0 s |
| slow_1p08V_125C | 56.0 s | 2.2 s |
| fast_1p32V_m40C | 50.4 s | 2.0 s |

These times come from `.ci/run` on a clean clone of commit e0356a5 on 2026-12-19, held to two
cores with `taskset -c 0,1`, where `make -j2 test` ran the three corners two at a time. The whole
char stage took 104 s. The transient step is a fifth of the input ramp, held between 5 ps and
10 ps. A run at 1 ps moved the delays by less than 0.5 ps.

The rc extraction doubled the time of an arc. With the capacitance-only netlist the same arc took
27 s, and its delays were 1.7% to 2.5% shorter at the typical corner (for example 48.1 ps against
47.0 ps at the smallest slew and load).

The full set is expected to hold about 14 arcs (two each for iv_bufsl_8, iv_bufsl_4 and iv_bsdrv_4,
three for iv_lsdrva_4 and one for each other cell), or 42 arc jobs at three corners. At the time of
an iv_buf_24 arc that is about 37 minutes of ngspice time, or about 19 minutes on 2 cores, which is
more than the 15 minutes that the characterisation stage may take. Smaller cells run faster than
iv_buf_24, so the grid stays at 5 by 5 until the next cells are timed. If the stage still outgrows
its budget, the settling time and the grid are shortened first, and the corners are kept.
