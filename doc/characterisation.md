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
| `cell(slews)` | input transitions in ns, between the library's slew thresholds |
| `cell(loads)` | output loads in pF |
| `cell(settle)`, `cell(settle_base)` | time that each edge is followed, in ns per pF of load and in ns (default 0.5 ns) |

## Measurements

Each grid point runs two transients, one for each input edge, and each starts from the operating
point of the input state before its edge. The input is a straight ramp whose time between the
library's slew thresholds is the table's slew, which is what signoff's `arcs` check drives for an
input that swings from rail to rail. The edge is followed long enough for the output to settle, and
the job fails if the output is more than 1% of its swing from its level before or after an edge.
The deck integrates by Gear with `trtol=1 reltol=1e-4`, because the step may grow to a hundredth of
a long settling window, and trapezoidal steps that long ring in the source currents.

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

## Thresholds and low-swing pins

The library `ivlane` uses the kit's thresholds, 50% of VDD for delay and 20% to 80% for slew. The
library `ivlane_ls` holds the cells with a low-swing pin, which is a pin with `levels` in the cell's
entry of `signoff/ivlane.toml`. iv_lsdrv_4 drives its output X between them and iv_lsrcv_1 is
driven between them at its input A, and both give `["0.35", "vdd - 0.35"]`. For an output the pair
is the most that a 0 may be and the least that a 1 may be, and for an input it is the pair of levels
that the input is driven at. The pair bounds the resting levels. In a lane at 500 MHz the far end
of X reaches its low level only late in the bit, so A of iv_lsrcv_1 sits above 0.35 V while X falls
(A low 0.360 V at typ_1p20V_25C through 1 mm in the receiver study). The fall delay of iv_lsrcv_1
in a lane is then longer than its table at typ_1p20V_25C and fast_1p32V_m40C.

The thresholds of an arc come from these expressions, evaluated at the corner's VDD, so they are
known before any run and the deck is given them as constants. The delay thresholds of input and
output lie at the middle of the levels, and the slew thresholds at 20% and 80% of the span between
them. An arc with levels on neither pin keeps 50%, 20% and 80% of the rails. If input and output
both have levels and these give different thresholds, the job fails. Every arc of a library must
come out with the same thresholds, because a Liberty file has one set, and `char/liberty.tcl` fails
otherwise. The full-swing pins of the library are measured at the same percentages of VDD, so the
slews of A of iv_lsdrv_4 and of X of iv_lsrcv_1 are times between 37.5% and 62.5% of VDD at
typ_1p20V_25C, not between 20% and 80%.

Each threshold is written in percent of VDD with one decimal, in the deck and in the Liberty file.
Whole percent would move 37.5% to 38%, and a ramp re-simulated at the rounded pair would differ from
the characterised one by about 4%.

| corner | levels (V) | delay (%) | slew (%) | slew window (%) |
|---|---|---|---|---|
| typ_1p20V_25C | 0.35 / 0.85 | 50.0 | 37.5 to 62.5 | 25.0 |
| slow_1p08V_125C | 0.35 / 0.73 | 50.0 | 39.4 to 60.6 | 21.2 |
| fast_1p32V_m40C | 0.35 / 0.97 | 50.0 | 35.9 to 64.1 | 28.2 |

### Resting levels of a low-swing output

The thresholds no longer follow the measured swing, so the deck still measures the resting levels
of an output with levels in both input states, with `op`, and the job fails when any of these
holds:

- a level lies outside the `levels` bounds,
- the middle of the two levels lies more than 1% of VDD from the output's delay threshold,
- the low level is at or above the lower slew threshold, or the high level at or below the upper
  one.

The deck skips its grid when a check fails, so that the job reports the levels rather than a failed
measure. The arc decks of the extracted iv_lsdrv_4 measure the levels below.

| corner | low / high level of iv_lsdrv_4 (V) | middle (% of VDD) |
|---|---|---|
| typ_1p20V_25C | 0.2611 / 0.9276 | 49.53 |
| slow_1p08V_125C | 0.1988 / 0.8809 | 49.99 |
| fast_1p32V_m40C | 0.2855 / 1.0306 | 49.85 |

The clamps reach their resting level on the small bias current of MU12 or MD12, so iv_lsdrv_4
follows each edge for 60 ns plus 250 ns per pF of load. Its slews stop at 0.33 ns, because a slower
input edge keeps the boost on past the clamp level and X dips far below it (0.04 V at tt for a 7.6 ns
input ramp into 0.4 pF), and takes about 1 us to climb back.

### Slews seen by kit cells

OpenSTA converts a slew from `ivlane_ls` into the kit's 20% to 80% by the ratio of the two windows,
so it multiplies it by 2.4 at typ_1p20V_25C, 2.8 at slow_1p08V_125C and 2.1 at fast_1p32V_m40C. A real
edge is steeper in its middle than over 20% to 80%, so the converted slew is short. In a design
probe the converted slew of sg13g2_inv_1 into 20 fF read 10.7% (fall) and 11.0% (rise) under the
simulated one, against 8.8% and 9.9% with the earlier thresholds from the measured swing. You should
allow for this bias when you time a kit cell that is driven from `ivlane_ls`.

### Inputs with levels in signoff

Signoff's `arcs` check places the library's slew thresholds of an input with levels at those shares
of the input's own levels rather than of VDD. Its ramp for iv_lsrcv_1 is therefore 2.4 times as long
as the characterised one at typ_1p20V_25C (0.8 ns against 0.33 ns for a 0.2 ns slew), and the delays
that it simulates are longer than the tables. Arcs of cells whose inputs swing from rail to rail,
iv_lsdrv_4 among them, are ramped alike by both.

### Check of low-swing input tables

The delays and slews of an arc from a low-swing input are checked by a separate re-simulation,
`char/lowswing_check.tcl`, which `make char` runs for iv_lsrcv_1 at every corner through the target
`lowswing-check` once `build/views/ivlane_ls_CORNER.lib` is built. It reads the library's thresholds
and the `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` tables of the arc from A,
and simulates the extracted netlist in one deck, written apart from the characterisation decks, in
`build/lowswing_check/CORNER/CELL/`.
A is ramped as characterisation ramps it, in a straight line between its levels, with the time
between the library's slew thresholds (in percent of VDD) equal to the table's slew. X swings from
rail to rail and is measured at the same percentages of VDD.

Every slew of the table is simulated at the middle load and at the largest load, for both edges of
X. For iv_lsrcv_1 that gives 20 points and 40 items (a delay and a slew at each point) at each
corner. An item
passes when the table value lies within 5% of the simulated value, or within 2 ps where that is
larger, which is the tolerance of signoff's `arcs` check. The check prints one line for each item and
a summary, and `make char` fails when an item fails. A missing file, cell or table, a value that
cannot be read, a failed measure and an ngspice error also fail the check.

Signoff's `arcs` items for the delays and slews of iv_lsrcv_1 are pending with a reason that begins
with `tool:`, because signoff ramps A to other voltages (see the section above) and so does not test
the tables as OpenSTA reads them. This check stands in for those items only. Signoff still checks
the capacitance, energy, leakage and logic of iv_lsrcv_1 and every arc of a cell with full-swing
inputs.

You can run the check by hand from the project root. The option `-config TOML` reads another
configuration in place of `signoff/ivlane.toml`.

```
tclsh char/lowswing_check.tcl build/views/ivlane_ls_typ_1p20V_25C.lib iv_lsrcv_1 \
    build/extracted/iv_lsrcv_1.spice typ_1p20V_25C
```

A hand calculation in `tests/lowswing_check.test` holds the ramp. In an ideal cell whose switches
turn when A crosses the lower slew threshold, X starts to move half a slew before the delay threshold
of a rising A and half a slew after that of a falling A. The check must reproduce RC ln 2 less or
plus half the slew for the delays and RC ln(5/3) for the slews within 2%.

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
