# Bus block

The bus block holds every drawn ivlane cell in a placed and routed design, so that signoff's
`routed` check can hold each cell to the kit's DRC and LVS inside a real block from the day it is
drawn. Its netlist, `block/bus.v`, is structural Verilog that the flow reads as it stands, so nothing
in it is synthesised. `make block` runs it through OpenROAD-flow-scripts from `$FLOW_HOME` on the
ihp-sg13g2 platform, with every result under `build/block`.

## Design

Eight lanes run from launching flip-flops (sg13g2_dfrbpq_1) at the left edge of the core to
capturing flip-flops at the right edge. A lane gets its iv_lsdrv_4 and iv_lsrcv_1 once both cells
are drawn; until then its net joins the two flip-flops directly. A ninth path carries one bit from a
launching flip-flop through iv_buf_24 across the core to a capturing flip-flop. The other cells join
the block on side paths as they are drawn, and each cell not in `bus.v` yet stands in
`signoff/pending`.

| port | direction | use |
|---|---|---|
| clk | input | clock of every flip-flop, 500 MHz in `block/constraint.sdc` |
| rst_n | input | reset of every flip-flop, active low |
| d[7:0], q[7:0] | input, output | the eight lanes |
| d_full, q_full | input, output | the full-swing path through iv_buf_24 |

The die is 440 um by 140 um and the core 400 um by 100 um, 20 um inside the die for the power
ring. `block/floorplan.tcl` places the launching flip-flops in the eight lowest rows at the left
edge and the capturing flip-flops in the eight highest rows at the right edge, so each lane is the
longest route that the core allows. The routed lanes are 436 um to 440 um long, mostly on Metal3
with a vertical run on Metal2. The router chooses the layers, so the lanes are not held to Metal3
and Metal4.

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
writes `build/block/timing.txt`. The timing is reported, not gated.

## Results

The figures below come from `.ci/run` on a clean clone of commit 088b4c7 on 2026-12-19, held to two
cores.

| figure | value |
|---|---|
| instances | 48 logical (18 flip-flops, iv_buf_24, 21 port buffers, 6 clock buffers, 2 inverters) and about 10,060 fill cells |
| router violations | 3 after the first pass, 0 at the end |
| flow time | 167 s for `make block` |
| `routed` check | uses/iv_buf_24, DRC and LVS (692 devices) pass in 216 s; the item of iv_lsdrv_4 is open until it is drawn |

| corner | clock period | worst setup slack | worst hold slack | iv_buf_24 A to X on the full-swing path |
|---|---:|---:|---:|---:|
| typ_1p20V_25C | 2.0 ns | 1.134 ns | 0.267 ns | 0.091 ns |
| slow_1p08V_125C | 2.0 ns | 0.877 ns | 0.269 ns | 0.141 ns |
| fast_1p32V_m40C | 2.0 ns | 1.271 ns | 0.157 ns | 0.058 ns |

## What the flow needs from the cells

The LEF of every cell is written without GatPoly, because GatPoly shapes in a pin made the router's
pin access about four times slower in a probe block. The router found access to the pins of
iv_buf_24 without a warning, and the flow reported no antenna violation.
