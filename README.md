# ivlane

ivlane is an add-on cell library for IHP SG13G2 at 1.2 V. It holds global-wire drivers, low-swing
receivers and heavy buffers that sg13g2_stdcell does not have. The circuits are taken from the
doctoral thesis *Contributions to the CMOS design of drivers and logic-level restorers in
high-performance systems and interconnects* (2009) and re-sized for SG13G2. The thesis was done in
another 0.13 um process, so its figures serve only as context.

The cells abut sg13g2_stdcell. They sit on the kit's CoreSite (0.48 um by 3.78 um), carry their own
taps under both rails, and have their rails and pins on Metal1.

## Cells

| cell | function | state |
|---|---|---|
| iv_buf_24 | X = A, 1.5 times the drive of sg13g2_buf_16 | drawn and characterised at tt, ss and ff |
| iv_lsdrv_4 | low-swing driver, X held near Vtn and VDD - \|Vtp\| | drawn, characterised in the low-swing library at tt, ss and ff, and in the block ([study](doc/study/iv_lsdrv_4.md)) |
| iv_lsrcv_1 | bootstrapped low-to-full-swing restorer, X = A | drawn, characterised in the low-swing library at tt, ss and ff, and on the eight lanes of the block ([study](doc/study/iv_lsrcv_1.md)) |
| iv_bufsl_8 | X = A and not SLEEP, with an sg13_hv_pmos header | drawn (301.44 x 3.78 um), characterised at tt, ss and ff, and gating q_full in the block ([study](doc/study/iv_bufsl_8.md)) |
| iv_bufsl_4 | X = A and not SLEEP, with an sg13_hv_pmos header | not drawn yet |
| iv_lsdrva_4 | adaptive low or full swing driver, set by CTRL | not drawn yet |
| iv_bsdrv_4 | cross-coupled bootstrapped differential driver | not drawn yet |
| iv_inv_24 | Y = not A | not drawn yet |
| iv_clkbuf_12 | X = A with matched rise and fall delays | not drawn yet |

Every item that is not met yet stands in `signoff/pending`, one row each with its reason.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: views, extraction, characterisation, block, sign-off, studies and datasheets |
| `make test` | the test command: unit tests, views, template check, extraction, characterisation, the block and `signoff run`, whole |

A stage that is not built yet (`make datasheets`) stops with a message that names it, so `make`
fails until that stage exists. Other targets are `make views`, `make extract`,
`make char`, `make block`, `make signoff`, `make study`, `make layouts` (runs every layout generator into
`cells/`), `make update-views` (copies the built LEF, Liberty and Verilog over the committed ones)
and `make clean`. `make -j 2` runs independent jobs side by side.

## Views

| view | committed file | written by |
|---|---|---|
| layout | `cells/CELL/CELL.mag` | by hand, or by `cells/CELL/gen.tcl` |
| schematic | `cells/CELL/CELL.cdl` | by hand |
| LEF | `cells/CELL/CELL.lef` | `magic/lef.tcl`, with Metal1 and up only |
| Verilog | `cells/CELL/CELL.v` | function by hand, specify block by `char/verilog.tcl` |
| Liberty | `lib/LIBRARY_CORNER.lib` | `char/liberty.tcl`, from ngspice runs ([characterisation](doc/characterisation.md)) |

There are two libraries a corner. `ivlane` holds the full-swing cells with the kit's thresholds,
and `ivlane_ls` holds the low-swing cells, whose thresholds follow the measured levels of the
low-swing output at that corner. The `levels` entry of a low-swing cell in `signoff/ivlane.toml`
gives the most that a 0 may be and the least that a 1 may be, as expressions of vdd, and both
characterisation and signoff read it.

GDS and extracted netlists are built under `build/` and never committed.

Every cell is extracted by `signoff extract` with `parasitics = "rc"`, and that netlist is the one
that characterisation simulates. The kit cells that a study compares with are extracted the same
way from `signoff/kit.toml`, a configuration that names the kit's GDS and SPICE netlist and is used
only by `signoff extract`, so both sides of a comparison carry their own wiring.

The LEF is written with `lef write -toplayer -nomaster`, so it holds no GatPoly. GatPoly shapes in
the LEF slowed the router's pin access about fourfold in a probe block of iv_buf_24 cells.

CI runs `.ci/run`, which installs what the tests use and runs `make test` with an empty HOME.

## Sign-off

Sign-off is the command `signoff`, which is installed and tested on the machine. The project
configures it in `signoff/ivlane.toml`, which includes the locked `signoff/ivlane.limits.toml` and
the project's `signoff/ivlane.spec.toml`. Only a last line `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Rows of `signoff/pending` whose key starts with `todo:` are the project's own. They name cells,
spec rows, faults and studies that are not built yet, because signoff accepts `ivlane:CHECK` keys
only for its own checks.

## Tools

| tool | use |
|---|---|
| signoff | sign-off of every cell, the block and the spec rows |
| Magic 8.3 | layout (.mag), GDS and LEF writing |
| KLayout Python ($PYTHON_EXE) | the row template from the kit's LEF and GDS, and its check |
| Python 3.11 tomllib ($PYTHON_EXE) | reads `signoff/ivlane.toml` and its includes for the Tcl scripts (`char/config.py`) |
| ngspice 45 | characterisation and benches |
| OpenROAD-flow-scripts ($FLOW_HOME), OpenROAD, OpenSTA | the block (`block/`) and its timing ([block](doc/block.md)) |
| tclsh 8.6 with tcltest and tcllib | scripts and unit tests (tcllib's json reads the configuration) |
| pytest (in $PYTHON_EXE) | unit tests of the KLayout Python |
| GNU make, bash | the build |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. `$PDK` names another kit on this machine, so
the Makefile exports `PDK=ihp-sg13g2`.

## Layout

A layout can be drawn by hand or written by a generator. `cells/iv_buf_24/gen.tcl` is a Magic Tcl
script that writes `cells/iv_buf_24/iv_buf_24.mag`, and the first line of that file says so. The
row frame (rails, taps, NWell band and pSD bands) comes from `magic/frame.tcl`, which reads
`build/template.tcl`. `tech/template.py` writes that file from the kit's LEF and GDS, and
`tech/check_template.py` holds each built GDS to it. `make test` also runs each generator again and
fails if the committed .mag differs from its output.

Magic 8.3.629 saves a `MASKHINTS_PSD` property without its values, so `magic/frame.tcl` writes the
pSD bands into the saved .mag itself.
