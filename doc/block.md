# Bus block

The bus block holds every drawn ivlane cell in a placed and routed design, so that signoff's
`routed` check can hold each cell to the kit's DRC and LVS inside a real block from the day it is
drawn. Its netlist, `block/bus.v`, is structural Verilog that the flow reads as it stands, so nothing
in it is synthesised. `make block` runs it through OpenROAD-flow-scripts from `$FLOW_HOME` on the
ihp-sg13g2 platform, with every result under `build/block`.

## Design

Eight lanes cross the core from left to right. Each lane starts at a launching flip-flop
(sg13g2_dfrbpq_1) that drives an iv_lsdrv_4. The low-swing lane net (`lane[0]` to `lane[7]`)
carries the bit across the core to an iv_lsrcv_1, which restores it to full swing for a capturing
flip-flop (sg13g2_dfrbpq_1) whose Q leaves the block on `q[7:0]`. The A pin of the receiver is the
only load on a lane net, so no kit input and no port buffer sees a low-swing level. A ninth path
carries one bit from a launching flip-flop through iv_buf_24 across the core to a capturing
flip-flop, whose Q reaches the port `q_full` through iv_bufsl_8, so that the port is parked low
while `sleep` is high. The other cells join the block on side paths as they are drawn, and each cell not in
`bus.v` yet stands in `signoff/pending`.

| instance | cell | use |
|---|---|---|
| launch_0 to launch_7 | sg13g2_dfrbpq_1 | launch the bits of the lanes |
| driver_0 to driver_7 | iv_lsdrv_4 | drive the lane nets `lane[0]` to `lane[7]` |
| receiver_0 to receiver_7 | iv_lsrcv_1 | restore each lane to full swing |
| capture_0 to capture_7 | sg13g2_dfrbpq_1 | capture the bits of the lanes and drive `q[7:0]` |
| launch_full, driver_full, capture_full | sg13g2_dfrbpq_1, iv_buf_24, sg13g2_dfrbpq_1 | the full-swing path |
| gate_full | iv_bufsl_8 | drive `q_full`, parked low while `sleep` is high |

| port | direction | use |
|---|---|---|
| clk | input | clock of every flip-flop, 500 MHz in `block/constraint.sdc` |
| rst_n | input | reset of every flip-flop, active low |
| d[7:0] | input | the bits that the eight lanes launch |
| q[7:0] | output | the bits that the eight lanes capture, 0.4 ns output delay and 0.01 pF load |
| d_full, q_full | input, output | the full-swing path through iv_buf_24 and iv_bufsl_8 |
| sleep | input | SLEEP of iv_bufsl_8, timed over three cycles in `block/constraint.sdc` |

The die is 440 um by 140 um and the core 400 um by 100 um, 20 um inside the die for the power
ring. The flow snaps the lower edge of the core to 22.68 um, which leaves 25 rows of 833 sites.
`block/floorplan.tcl` places every lane cell FIRM. Each launching flip-flop and its iv_lsdrv_4 are
placed at the left edge of one of the eight lowest rows (rows 0 to 7). Each iv_lsrcv_1 is placed
at the right edge of one of the eight top rows (rows 17 to 24), with its capturing flip-flop on its
left, so lane n runs from row n to row n + 17 and every lane crosses the core diagonally over the
same number of rows. The receivers end one site short of the row end, as the lane drivers start
one site in.
iv_bufsl_8, 301 um wide, is left to the global placer. `block/pins.tcl` puts the q ports on the
right edge beside the top rows. The lanes start at the X
pin of iv_lsdrv_4, which begins about 63 um into the cell. The router chooses the layers, so the lanes are not
held to Metal3 and Metal4. The routed lanes are 355 um to 376 um long.

The core was first 1000 um by 120 um. The kit's maximal DRC deck, which signoff's `routed` check runs
flat on one thread, took about 20 minutes on that block, where the whole `signoff run` may take 22
minutes, and the check took under 4 minutes on the present core. The design review (R17 to R19)
records what the shorter lanes change.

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

Only the input ports are buffered (`BUFFER_PORTS_ARGS = -inputs`). Each q port is driven by its
capturing flip-flop, `q_full` by iv_bufsl_8, and no lane net reaches a port. The sleep port gets a
multicycle path of three cycles, because waking iv_bufsl_8 recharges its virtual supply through
the header before X can rise.

`block/keep.tcl` holds the ivlane instances (drivers, receivers, iv_buf_24 and iv_bufsl_8) and the long nets
(`lane[*]`, `full_line`) with dont_touch before the floorplan and again after the power grid. It
stops the flow if it finds fewer than the nine long nets. `block/release.tcl` lifts the hold
on the instances while the grid is built, because global_connect skips a held instance (ODB-0383)
and its rails would stay off VDD and VSS. The kit flip-flops are not held, because a held load stops
the resizer from buffering rst_n and clk (RSZ-3006). The flow runs its steps one at a time, because
its own Makefile is not safe under `make -j`.

After the flow, `block/liberty_check.tcl` reads the routed netlist (`6_final.v`, which holds every
logical instance) and fails the target if any instance has no cell in the kit's or ivlane's Liberty
of any corner. `block/timing.tcl` then times the routed block at every corner with OpenSTA, reading
the kit and ivlane libraries of the corner together with the block's extracted parasitics, and
writes `build/block/timing.txt`. The report contains the following:

- the worst setup and hold slack of each corner, on the `timing:` lines that `make block` prints
- the worst path through iv_buf_24 at each corner
- the setup and hold path of lane 0 at each corner, from launch_0 through driver_0, `lane[0]` and
  receiver_0 to capture_0, in full with the input pins, slews and loads
- one `lane:` line for each of those paths, with the clock-to-Q arrival, the delay of
  iv_lsdrv_4, the wire delay of `lane[0]`, the delay of iv_lsrcv_1, the arrival at capture_0/D and
  the slack
- the routed length and layers of each lane and of the full-swing line

The report fails if lane 0 has no path from launch_0 to capture_0. The timing is reported, not
gated. OpenSTA times the arcs of iv_lsdrv_4 and iv_lsrcv_1 at the thresholds of the `ivlane_ls`
library, which lie at 20% and 80% of the span of the lane's levels (37.5% and 62.5% of VDD at
typ_1p20V_25C, see `doc/characterisation.md`), and converts the slew at X of iv_lsrcv_1 into the
kit's 20% to 80% at the capturing flip-flop.

## Results

The figures below come from `make block` at commit 4595fe3, with the views that `make char` and
`make views` built from that commit, followed by `signoff run signoff/ivlane.toml`. The lane lengths come from OpenROAD's `report_wire_length` on that run's
`6_final.odb`, as `block/timing.tcl` reports them.

| figure | value |
|---|---|
| instances | 56 logical (18 flip-flops, 8 iv_lsdrv_4, 8 iv_lsrcv_1, iv_buf_24, iv_bufsl_8, 12 sg13g2_buf_1 on the input ports and added during placement, sg13g2_buf_8 on rst_n, 5 sg13g2_buf_16 and 2 sg13g2_inv_1 in the clock tree) and 8,908 fill cells |
| router violations | 17 after the first pass, 0 at the end |
| antenna violations | 0 |
| flow time | 209 s from synthesis to the timing report, on one core |
| lane length | 355 um to 376 um, the full-swing line 367 um |
| `routed` check | uses/iv_buf_24, uses/iv_bufsl_8, uses/iv_lsdrv_4, uses/iv_lsrcv_1, DRC and LVS (981 devices) pass |

| corner | clock period | worst setup slack | worst hold slack | iv_lsdrv_4 A to X on lane 0 | iv_buf_24 A to X |
|---|---:|---:|---:|---:|---:|
| typ_1p20V_25C | 2.0 ns | 1.016 ns | 0.288 ns | 0.248 ns | 0.090 ns |
| slow_1p08V_125C | 2.0 ns | 0.642 ns | 0.268 ns | 0.354 ns | 0.141 ns |
| fast_1p32V_m40C | 2.0 ns | 1.187 ns | 0.175 ns | 0.151 ns | 0.058 ns |

The timing of lane 0 below is the setup path from launch_0 to capture_0 in OpenSTA, with the kit
and ivlane libraries of the corner read together and the routed parasitics. You can read each
figure from the `lane:` line of that corner in `build/block/timing.txt`. The hold slack comes
from the hold path of the same lane.

| corner | arrival at launch_0 Q | iv_lsdrv_4 A to X | `lane[0]` wire | iv_lsrcv_1 A to X | setup slack | hold slack |
|---|---:|---:|---:|---:|---:|---:|
| typ_1p20V_25C | 0.445 ns | 0.248 ns | 0.009 ns | 0.093 ns | 1.185 ns | 0.636 ns |
| slow_1p08V_125C | 0.649 ns | 0.354 ns | 0.014 ns | 0.314 ns | 0.652 ns | 1.117 ns |
| fast_1p32V_m40C | 0.308 ns | 0.151 ns | 0.009 ns | 0.054 ns | 1.454 ns | 0.389 ns |

The iv_lsrcv_1 fall delays in these paths come from tables that ramp A to 0.35 V. The lane reaches
that level only late in the bit, so these delays are optimistic at typ_1p20V_25C and
fast_1p32V_m40C.

## What the flow needs from the cells

The LEF of every cell is written without GatPoly, because GatPoly shapes in a pin made the router's
pin access about four times slower in a probe block. The router found access to the pins of
iv_buf_24 and iv_lsdrv_4 without a warning, and the flow reported no antenna violation. The pins A
and X of iv_lsrcv_1 are on Metal1, and the router reached them without a warning too.

The X pin of iv_lsdrv_4 is the whole Metal1 plate that collects its output fingers, 93 um long and
1.8 um tall with holes for the gate feeds. Pin access on it takes about two minutes in global
routing and two more in detailed routing. A LEF written with only the labelled strap as the pin
(`lef write -pinonly`) left the rest of the plate as an obstruction that touches the pin, and the
router then found no access point on X at all (DRT-0073). The router may land a lane anywhere on
the plate. At the block's lane load of about 0.09 pF that carries some tens of uA, well inside
the plate's 1 mA per um, but a 5 pF load at 500 MHz (1.5 mA) landed far from the strap would load
a 1.1 um neck of the plate past that limit.
