# Bus block

The bus block holds every drawn ivlane cell in a placed and routed design, so that signoff's
`routed` check can hold each cell to the kit's DRC and LVS inside a real block from the day it is
drawn. Its netlist, `block/bus.v`, is structural Verilog that the flow reads as it stands, so nothing
in it is synthesised. `make block` runs it through OpenROAD-flow-scripts from `$FLOW_HOME` on the
ihp-sg13g2 platform, with every result under `build/block`.

## Design

Eight lanes start at launching flip-flops (sg13g2_dfrbpq_1) at the left edge of the core. Each
flip-flop drives an iv_lsdrv_4, whose low-swing lane net crosses the core to an output port on the
right edge. The lanes get their iv_lsrcv_1 and capturing flip-flops once the receiver is drawn, and
until then no lane ends at a full-swing input. A ninth path carries one bit from a launching
flip-flop through iv_buf_24 across the core to a capturing flip-flop. The other cells join the block
on side paths as they are drawn, and each cell not in `bus.v` yet stands in `signoff/pending`.

| port | direction | use |
|---|---|---|
| clk | input | clock of every flip-flop, 500 MHz in `block/constraint.sdc` |
| rst_n | input | reset of every flip-flop, active low |
| d[7:0] | input | the bits that the eight lanes launch |
| lane[7:0] | output | the eight low-swing lane nets, driven by iv_lsdrv_4 |
| d_full, q_full | input, output | the full-swing path through iv_buf_24 |

The die is 440 um by 140 um and the core 400 um by 100 um, 20 um inside the die for the power
ring. `block/floorplan.tcl` places each launching flip-flop and its iv_lsdrv_4 at the left edge of
one of the eight lowest rows, and `block/pins.tcl` puts the lane ports at the top of the right
edge, so each lane crosses the core diagonally. The routed lanes are 362 um to 394 um long, mostly
on Metal3, with Metal2 and Metal4 for the vertical runs. They start at the X pin of iv_lsdrv_4,
about 63 um into the cell. The router chooses the layers, so the lanes are not held to Metal3 and
Metal4.

The core was first 1000 um by 120 um. The kit's maximal DRC deck, which signoff's `routed` check runs
flat on one thread, took about 20 minutes on that block, where the whole `signoff run` may take 22
minutes, and the check now takes under 4 minutes. The design review (R17 to R19) records what the
shorter lanes change.

## Flow settings

| setting | value | reason |
|---|---|---|
| SYNTH_NETLIST_FILES | `block/bus.v` | the netlist is read as written |
| ADDITIONAL_LEFS, ADDITIONAL_GDS | the built LEF and GDS of every ivlane cell | views rebuilt from source |
| ADDITIONAL_TYP_LIBS, _SLOW_LIBS, _FAST_LIBS | the built ivlane Liberty of each corner | timing of the ivlane cells |
| CORNERS | typ slow fast | the platform reads only its typical list without it |
| DONT_USE_CELLS | iv_* added | the resizer and the clock-tree builder never insert an ivlane cell |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | the kit's decap cells break rule M1.b |
| NUM_CORES, OR_SEED | 1, 1 | one core a tool and a fixed seed |

Only the input ports are buffered (`BUFFER_PORTS_ARGS = -inputs`), because an output buffer
would put a full-swing kit input on each lane net.

`block/keep.tcl` holds the ivlane instances and the long nets (`lane[*]`, `full_line`) with
dont_touch before the floorplan and again after the power grid. `block/release.tcl` lifts the hold
on the instances while the grid is built, because global_connect skips a held instance (ODB-0383)
and its rails would stay off VDD and VSS. The kit flip-flops are not held, because a held load stops
the resizer from buffering rst_n and clk (RSZ-3006). The flow runs its steps one at a time, because
its own Makefile is not safe under `make -j`.

After the flow, `block/liberty_check.tcl` reads the routed netlist (`6_final.v`, which holds every
logical instance) and fails the target if any instance has no cell in the kit's or ivlane's Liberty
of any corner. `block/timing.tcl` then times the routed block at every corner with OpenSTA, reading
the kit and ivlane libraries of the corner together with the block's extracted parasitics, and
writes `build/block/timing.txt`, with the routed length and layers of each lane and of the
full-swing line. The timing is reported, not gated. OpenSTA times each iv_lsdrv_4 arc at the
thresholds of the `ivlane_ls` library, which follow the measured levels of X at each corner.

## Results

The figures below come from `.ci/run` on a clean clone of commit 6c7480a on 2026-12-20, held to two
cores. The lane lengths come from OpenROAD's `report_wire_length` on that run's `6_final.odb`, which
`block/timing.tcl` now also reports.

| figure | value |
|---|---|
| instances | 34 logical (10 flip-flops, 8 iv_lsdrv_4, iv_buf_24, 12 sg13g2_buf_1 (10 on the input ports, 2 added during placement), 3 sg13g2_buf_16 clock buffers) and about 9,440 fill cells |
| router violations | 13 after the first pass, 0 at the end |
| antenna violations | 0 |
| flow time | 344 s for the block stage, of which pin access takes about 4 minutes |
| lane length | 362 um to 394 um, the full-swing line 366 um |
| `routed` check | uses/iv_buf_24, uses/iv_lsdrv_4, DRC and LVS (608 devices) pass |

| corner | clock period | worst setup slack | worst hold slack | iv_lsdrv_4 A to X on lane 0 | iv_buf_24 A to X |
|---|---:|---:|---:|---:|---:|
| typ_1p20V_25C | 2.0 ns | 0.853 ns | 0.299 ns | 0.250 ns | 0.092 ns |
| slow_1p08V_125C | 2.0 ns | 0.473 ns | 0.283 ns | 0.397 ns | 0.144 ns |
| fast_1p32V_m40C | 2.0 ns | 1.077 ns | 0.184 ns | 0.160 ns | 0.059 ns |

## What the flow needs from the cells

The LEF of every cell is written without GatPoly, because GatPoly shapes in a pin made the router's
pin access about four times slower in a probe block. The router found access to the pins of
iv_buf_24 and iv_lsdrv_4 without a warning, and the flow reported no antenna violation.

The X pin of iv_lsdrv_4 is the whole Metal1 plate that collects its output fingers, 93 um long and
1.8 um tall with holes for the gate feeds. Pin access on it takes about two minutes in global
routing and two more in detailed routing. A LEF written with only the labelled strap as the pin
(`lef write -pinonly`) left the rest of the plate as an obstruction that touches the pin, and the
router then found no access point on X at all (DRT-0073). The router may land a lane anywhere on
the plate. At the block's lane load of about 0.09 pF that carries some tens of uA, well inside
the plate's 1 mA per um, but a 5 pF load at 500 MHz (1.5 mA) landed far from the strap would load
a 1.1 um neck of the plate past that limit.
