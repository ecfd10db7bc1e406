Design review
=============

The plan of ivlane was reviewed before any design work by reviewers who had no part in it and got
only the requirements and the plan. Each finding below was shown with a failing case, and the plan
was fixed before the first cell was drawn. The last column names the test or run that covers the
finding today, or the later step that will, by its subject.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - On a clean clone ``make test`` built only LEF and GDS, so the extracted netlists and the
       routed block did not exist and every simulated check failed.
     - critical
     - ``make test`` rebuilds the views, runs ``signoff extract`` and ``signoff run`` whole, and
       prints each stage's time. Characterisation and the block join it as they are built.
     - ``.ci/run`` on a clean clone (views, extraction and sign-off today). Characterisation and
       the block stages come with the characterisation and block steps.
   * - R2
     - Characterising an extraction of the project's own meant that a fault patch on the .mag
       never reached the simulated netlist, so F1 and F3 could not fail their rows.
     - critical
     - The characterised netlist is the one ``signoff extract`` writes, and ``extracted`` is not
       set in ``signoff/ivlane.toml``.
     - ``make extract`` writes ``build/extracted/CELL.spice``, and every job of ``make char``
       simulates that file (``char/char.tcl``).
   * - R3
     - ORFS reads timing Liberty only from its per-corner lists, so the ivlane cells were LEF-only
       to OpenROAD, and the resizer could insert X = A cells as buffers.
     - high
     - Both ivlane libraries go in the per-corner lists, CORNERS names only characterised corners,
       every iv_* cell is in DONT_USE_CELLS, and the block target fails on an instance with no
       Liberty.
     - The block step.
   * - R4
     - Views were written over the committed files, so ``rebuilt`` compared each view with itself.
     - high
     - Every generated view goes under ``build/``. ``make update-views`` copies it, and a
       ``[[rebuilt]]`` entry pairs each committed kind with its built copy.
     - ``[[rebuilt]]`` entries for LEF (``cells/*/*.lef``), Liberty (``lib/*.lib``) and Verilog
       (``cells/*/*.v``) against ``build/views/`` in ``signoff run``.
   * - R5
     - The S6 delay row averaged the edges and had no bound for F3's first run.
     - high
     - One S6 row per output edge and corner, bounded at 1.10 times the schematic simulation, in
       the project's spec file, and one F3 entry per boosted-edge row.
     - The iv_bsdrv_4 step. Until then ``todo:spec_bsdrv_delay`` stands in ``signoff/pending``.
   * - R6
     - A PMOS on a boosted node of iv_bsdrv_4 saw 0.67 V forward bias on its drain junction at
       1.32 V and -40 C while every gate figure passed.
     - high
     - S5 bounds each junction's forward bias at 0.3 V and runs at 1.32 V and both temperature
       extremes. A PMOS lifted above VDD goes into its own NWell.
     - For iv_lsrcv_1, the rows ``stress_lsrcv_*_junction`` (``benches/lsrcv_stress.sp`` with
       ``benches/stress.tcl``), one per device on node 1 or node 2, at 1.32 V, -40 C and 125 C at
       every corner. They bind on the extracted netlist and are met, the largest forward bias
       0.17 V on MU0 and MU1 at ff (``doc/study/iv_lsrcv_1.md``). Revision 3 replaced the own
       NWell by this bound (C3). iv_bsdrv_4 adds its rows with its cell, and
       ``todo:spec_stress`` stands in ``signoff/pending`` until then.
   * - R7
     - At 0.8 V and 1.0 V the hold windows of S1 and S2 overlapped, so a driver stuck between
       them passed.
     - high
     - S3 bounds the swing at each supply (0.40, 0.25 and 0.10 V).
     - Rows ``lsdrv_swing_1v2``, ``lsdrv_swing_1v0`` and ``lsdrv_swing_0v8``
       (``benches/lsdrv_swing.sp``), binding on the extracted iv_lsdrv_4 at every corner. The
       0.8 V row misses and stays on ``signoff/pending`` with its measured figure.
   * - R8
     - 7 by 7 grids over 13 arcs took about 63 minutes per corner on one thread.
     - high
     - The grid starts at 5 by 5 and is fixed after one arc of the largest cell is timed.
     - One arc of iv_buf_24 takes 27 s at each corner with the 5 by 5 grid (about 50 s on a
       loaded machine), which puts the full set at 7 to 12 minutes on 2 cores
       (``doc/characterisation.md``). ``make test`` prints the char stage's time.
   * - R9
     - The studies ran as stretch rows on every landing, about 75 CPU-minutes for rows that gate
       nothing.
     - high
     - Studies run in ``make study``, outside CI, and their code is tested in CI on small cases.
     - The study steps.
   * - R10
     - One step held five cells, two faults, three spec rows and a new corner.
     - medium
     - One issue per cell or study. The fast corner waited until CI time allowed it, and R15
       later made it necessary.
     - The order of work in the plan. The fast corner is characterised since revision 3 (R15).
   * - R11
     - An sg13_hv_pmos header that carries the output stage's peak current is over 100 um wide.
     - medium
     - The header is sized by a bench against its delay penalty before it is drawn, and the
       datasheet states its width and the cell's area.
     - ``study/iv_bufsl_8.tcl`` runs the schematic of iv_bufsl_8 with headers from 10 um to
       400 um beside the extracted sg13g2_buf_8 at tt and ss, and ``doc/study/iv_bufsl_8.md``
       gives the delays, the standby leakage, the width chosen (120 um) and the estimated area.
       At ss and 125 C the leakage, not the delay, bounds the width. The drawn cell is 301.44
       by 3.78 um, and row ``bufsl8_leak`` (S10) binds on its extracted netlist. No datasheet
       exists yet (``todo:datasheets``).
   * - R12
     - Liberty thresholds followed each corner's measured swing, while signoff's ``levels`` is one
       value per pin, so the input ramps differed at ss.
     - medium
     - The low-swing levels are defined once as vdd expressions in ``signoff/ivlane.toml``, and
       characterisation reads the same entries.
     - The ``levels`` entry of iv_lsdrv_4 in ``signoff/ivlane.toml``, which signoff's logic check
       and characterisation both read (``cells::levels`` in ``char/cells.tcl``, tested in
       ``tests/lowswing.test``). An input with levels is driven between them in both, and the
       thresholds of ``ivlane_ls`` follow the measured levels of each corner.
   * - R13
     - An n-well island for MU0 and MU1 of iv_lsrcv_1 needs 1.8 um (NW.b1) to every other well
       in a 3.78 um row.
     - medium
     - The junction rows of S5 decide whether the island is needed. If it is, the cell grows.
     - No island. MU0 and MU1 sit in the row's NWell at VDD (``cells/iv_lsrcv_1/iv_lsrcv_1.cdl``),
       and the junction rows ``stress_lsrcv_mu0_junction`` and ``stress_lsrcv_mu1_junction``
       hold their diffusions within VDD + 0.3 V on the extracted netlist at every corner. ``tech/check_template.py``
       fails any NWell island or ThickGateOx region that reaches a side edge
       (``tests/test_template.py``).

Second review
-------------

A second review of the plan and the specification found the cases below. Each held for the plan.
The parts they concern are not built yet, so each case is a row of ``signoff/ivlane.spec.toml``
or ``signoff/pending`` until its cell closes it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A bit that idles leaves the clamp diode of iv_lsdrv_4 with nothing to supply its current,
       so X keeps falling in subthreshold. A diode-connected sg13_lv_nmos of 4 um on 1 pF, started
       at 0.6 V, reaches 0.356 V at 35 ns, 0.118 V at 35 us and 0.084 V at 100 us at tt (0.025 V at
       100 us at ss and 125 C), below the 0.15 V floor of S1. S1 and S2 sample at 10 ns and S3
       runs at 500 MHz, so none of them sees it, and Liberty timed from the 0.35 V level is
       optimistic for the first edge after idle.
     - high
     - The clamps of iv_lsdrv_4 must hold their levels with a static bias, which counts in its
       leakage. Rows ``lsdrv_idle_low``, ``lsdrv_idle_high`` (X after 100 us of idle) and
       ``lsdrv_idle_first_edge`` (first edge after idle against Liberty) are added.
     - The three rows, binding on the extracted iv_lsdrv_4 since its layout step (see the
       revision 3 table below). The decay figures come from ``benches/clamp_decay.sp``, run with
       ngspice 45 at both corners on 2026-12-19.
   * - C2
     - iv_lsrcv_1 is checked only while its boost is renewed every 2 ns. A bit held for 100 us
       at ss and 125 C loses the boosted charge to leakage (1 nA on 10 fF is 0.1 V per us), and
       X can leave its rail.
     - high
     - iv_lsrcv_1 must have a static path that holds X in both states. Rows ``lsrcv_hold_low``
       and ``lsrcv_hold_high`` hold A at each low-swing level for 100 us before one edge.
     - Rows ``lsrcv_hold_low`` and ``lsrcv_hold_high`` (``benches/lsrcv_hold.sp``, through 1 mm
       and with no wire), met on the extracted netlist at every corner.
   * - C3
     - Two iv_lsrcv_1 stacked in rows that share a VSS rail leave an NWell island 0.69 um of
       height between NW.b1 (1.8 um) to the row above (its NWell starts at 3.39 um) and to the
       mirrored island below, which leaves 0.07 um of PMOS diffusion inside the 0.31 um
       enclosure. An island that passes alone fails DRC for a user who stacks the cell.
     - high
     - A cell with an island is two rows tall, with the island astride the central VSS rail,
       and is checked abutted to itself on all four sides. This changes the template, so it gets
       its own design review before iv_lsrcv_1 is drawn.
     - Revision 3 drops the island (below), so the S5 junction rows cover this case.

Revision 3 of the plan
----------------------

Revision 3 answers the three cases of the second review as follows. The rows it names are in
``signoff/ivlane.spec.toml`` and stay on ``signoff/pending`` until their cell is built.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - answer in revision 3
     - covered by
   * - C1
     - Each clamp of iv_lsdrv_4 gets a small static bias (0.06 to 0.14 uA a lane in the review's
       estimate), so an idle line holds its level. The bias counts in the cell's leakage.
       Row S11 holds X within the S1 and S2 bounds after 100 us of idle and bounds the first edge
       after it at 1.05 times its Liberty delay.
     - MU12 and MD12 in ``cells/iv_lsdrv_4/iv_lsdrv_4.cdl`` and its layout. Rows
       ``lsdrv_idle_low``, ``lsdrv_idle_high`` and ``lsdrv_idle_first_edge``
       (``benches/lsdrv_idle.sp``) bind on the extracted netlist at every corner, and the fault
       ``lsdrv_bias_gate`` (MU12's gate cut) must fail ``lsdrv_idle_low``. The first-edge row
       misses at ss and stays on ``signoff/pending`` with its measured figure.
   * - C2
     - iv_lsrcv_1 gets a weak static path that holds X in either state while A is constant.
       Row S12 holds A at each low-swing level for 100 us at every corner before the next edge.
     - The keeper MU8 of ``cells/iv_lsrcv_1/iv_lsrcv_1.cdl`` holds node 2 at VDD while A holds
       a 1, and M5 holds node 2 at the line's level while A holds a 0. Rows ``lsrcv_hold_low``
       and ``lsrcv_hold_high`` bind on the extracted netlist and are met at every corner. A design probe without MU8 still met S12, because MD3
       outweighs MU4 once node 2 has fallen to the line's level, so MU8 only removes that
       through-current (``doc/study/iv_lsrcv_1.md``).
   * - C3
     - No cell of this release has an NWell island. Every PMOS sits in the row's NWell, and a
       boosted node may touch a PMOS diffusion only while it stays within VDD + 0.3 V at every
       stress point. A circuit that cannot meet that bound keeps its stress rows pending with
       the measured figures, and a two-row cell would get its own design review before it is
       drawn. The same bound replaces the own NWell of R6 and the wider cell of R13.
     - The junction rows of S5: ``stress_lsrcv_*_junction`` for iv_lsrcv_1, met on the extracted
       netlist, and those of iv_bsdrv_4 with its cell (``todo:spec_stress``). ``tech/check_template.py``
       fails any NWell island or ThickGateOx region that reaches a side edge.

Review of revision 3
--------------------

A fresh review of revision 3 ran clamp-level decks at tt, ss and ff over -40 to 125 C and 1.08 to
1.32 V, a transient of the iv_bsdrv_4 boost path at the thesis's sizes, and a C-V run of an NMOS
capacitor. Its three cases are below, with the fix now in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - A Cb of iv_lsrcv_1 fed by the line step and sized to lift nodes 1 and 2 to VDD needs a
       coupling ratio of 0.67 at tt and 0.72 at ss. At tt, 125 C and 1.32 V the line's step is
       0.819 V, so node 2 ends 0.32 to 0.35 V above VDD, past the 0.3 V bound on MU0 and MU1. An
       NMOS in place of MU1 stops a threshold below its gate, so MU4 is never cut off.
     - high
     - The boost has a window. Node 2 must come within 0.1 V of VDD at tt and ss, and every
       boosted PMOS diffusion must stay within VDD + 0.3 V at every stress point. Cb is fed from
       an internal full-swing node, whose step follows VDD, and the schematic must show the window
       open before the layout is drawn.
     - Cb of iv_lsrcv_1 is fed from nb, an inner full-swing copy of A, and M5 clips node 2 at
       VDD - Vtn before the boost, so the boosted level no longer follows the line's step.
       Row ``lsrcv_boost`` (``benches/lsrcv_boost.sp``, through 1 mm and with no wire) binds the
       lower edge at tt and ss, and the junction rows of MU0, MU1 and MU8 bind the upper edge at
       every stress point. Both bind on the extracted netlist and are met, and
       ``doc/study/iv_lsrcv_1.md`` gives the figures beside the schematic's.
   * - R15
     - signoff's ``at`` sets only temperature, vdd and load, so the stress rows saw only the tt
       and ss models. At ff, 125 C and 1.32 V the clamped line steps 0.944 V, which closes the
       R14 window and forward-biases MU0 and MU1 by 0.45 V on a fast wafer. A stress bench driven
       from the ``levels`` expressions sees only a 0.62 V step.
     - high
     - The fast corner fast_1p32V_m40C joins the lock, so every cell gets fast Liberty and every
       row runs there. Stress rows run at every corner with vdd 1.32 V at -40 and 125 C, driven
       by iv_lsdrv_4 through the S4 wire model.
     - The lock's third corner, characterised for iv_buf_24 since revision 3
       (``lib/ivlane_fast_1p32V_m40C.lib``, held by signoff's liberty, arcs and rebuilt checks).
       The rows ``stress_lsrcv_*`` run at every corner with ``at = {vdd = 1.32, temp = [-40,
       125]}``, and ``benches/lsrcv_stress.sp`` drives iv_lsrcv_1 from iv_lsdrv_4 through the
       1 mm wire model of S4 and with no wire. iv_bsdrv_4 gets its stress bench with its cell.
   * - R16
     - The plan's swap of the boosted PMOS devices of iv_bsdrv_4 (M5, M13, M25, M26) for NMOS
       left the gate of M1 at 0.18 to 0.21 V, because an NMOS with its gate at VDD drains the
       plate of Cb. At the thesis's sizes the plates peak at VDD + 0.2 V at 1.32 V.
     - medium
     - M5, M13, M25 and M26 stay PMOS in the row's NWell, and Cb is sized so that plates and
       boosted gates peak at most 0.3 V above VDD at 1.32 V on the extracted netlist. Before the
       layout, the schematic must show that cutting Cb moves each boosted-edge S6 row by more
       than 10%.
     - The iv_bsdrv_4 step (S5 and S6 rows, and F3 with one entry per boosted-edge row).

Review of the block floorplan
-----------------------------

The block's core was cut from 1000 x 120 um to 400 x 100 um, because the kit's maximal DRC deck,
which signoff's ``routed`` check runs flat on one thread, took about 20 minutes on the larger
block (the whole check 1335 s, with 260,000 contacts of fill cells) against 22 minutes for the
whole ``signoff run``. On the 400 x 100 um core the whole check took 190 s. A fresh review of
this change, given only the requirements and the plan, found the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - A lane of 390 um is about 0.08 pF with the receiver pin (71 fF of Metal3 from the
       platform's ``setRC.tcl``, 0.6 kOhm), 13 times below the 1 pF rows. Nothing in the plan
       measures iv_lsdrv_4 at that load, and a stand-in driver's far-end low level fell from
       0.337 V through the 1 mm model to 0.284 V through 390 um at tt. A 1 pF load needs about
       5.5 mm of Metal3, so no floorplan that the CI budget allows reaches it, and the 1 mm lane
       of revision 3 (0.18 pF) did not either.
     - medium
     - S4 gets a second wire model taken from the routed lane, the lane study gets the routed
       length, and the Liberty of iv_lsdrv_4 gets a load index at or below 0.05 pF.
     - ``benches/lsrcv_restore.sp`` runs a lane of 440 um, the longest routed lane (R19), beside
       the 1 mm one, and the Liberty of iv_lsdrv_4 starts at 0.02 pF. ``todo:lane_load_rows``
       in ``signoff/pending`` keeps the routed length for the lane study.
   * - R18
     - A lighter lane gives the receiver a larger step. In the stand-in at ff, 125 C and
       1.32 V the step was 0.900 V through 1 mm, 1.002 V through 390 um and 1.061 V with no wire,
       so the block runs iv_lsrcv_1 beyond every S5 point, which drive it through 1 mm.
     - medium
     - S5 and S12 also run with iv_lsdrv_4 loaded only by the receiver pin, which bounds every
       lane length.
     - ``benches/lsrcv_stress.sp`` and ``benches/lsrcv_hold.sp`` each run a bare lane beside the
       1 mm one, and every figure is the worse of the two. On the schematic the bare lane gave
       the lower boosted peaks, because M5 clips node 2 at VDD - Vtn whatever the line's step.
   * - R19
     - With drivers and receivers in the same rows the lane was 390 um, while a driver in the
       lowest row and a receiver in the highest gave about 485 um, so the lanes were not the
       longest route the floorplan allows.
     - low
     - ``block/floorplan.tcl`` places the launching flip-flops in rows 0 to 7 at the left edge
       and the capturing flip-flops in the eight highest rows at the right edge.
     - The routed block: each lane is 436 um to 440 um long (``make block`` on 2026-12-19, read
       from the routed DEF).

Review of the proposed receiver change
--------------------------------------

The first layout of iv_lsrcv_1 missed row ``lsrcv_boost`` after extraction (node 2 0.19 V below
VDD at tt and 0.21 V at ss), because its NMOS Cb leaves inversion once nb comes within a threshold
of node 2, and the 8 fF of wiring on node 2 stops the boost early. iv_lsrcv_1 also cannot join
ivlane_ls with the levels of iv_lsdrv_4, because at slow_1p08V_125C the library's slew thresholds
(31% and 69% of VDD, from the measured swing) lie outside those levels (0.35 V and 0.73 V). A change
was proposed: node 1 precharged to VDD with Cb on node 1 and MU1 gated by out, Vddl, M2 and the
node-3 inverter removed, and the thresholds of ivlane_ls taken from the ``levels`` expressions
(delay at 50% of VDD, slew at 20% and 80% of the span between the levels). A fresh reviewer, given
the requirements, the plan and the proposal, found the cases below with ngspice probes of its own
(receiver sizes of its own choosing, so R21 and R22 rest on trends). The change is made, and the
last column says how each finding was answered.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - Thresholds from the ``levels`` drop the measurement that the requirements name (half the
       measured swing). The two agree today (mid-swing 50.4% of VDD at tt, 50.6% at ss and 50.5%
       at ff at 1 uA, up to 51.0% at 0.1 uA), but no check would catch a later drift.
     - high
     - Keep the thresholds from the levels, and have characterisation measure the swing of
       iv_lsdrv_4 at each corner and fail when its middle lies more than 1% of VDD from the delay
       threshold or a measured level lies inside a slew threshold.
     - ``char/char.tcl`` measures the resting levels of iv_lsdrv_4 in every arc deck and fails
       when their middle lies more than 1% of VDD from the delay threshold or a level lies inside
       a slew threshold (``measure::rest_thresholds``, tested in ``tests/measure.test``). The
       middle reads 49.53%, 49.99% and 49.85% of VDD at tt, ss and ff (``doc/characterisation.md``).
   * - R21
     - With node 1 precharged to VDD the upper edge is met only through wiring: with Cb of 3 by
       0.3 um at ff, -40 C and 1.32 V, node 1 peaks 0.343, 0.241, 0.165 and 0.113 V above VDD with
       0, 3, 6 and 10 fF on node 2, and MU1's gate sees 1.66 V. The schematic no longer shows the
       window open before layout.
     - high
     - Size Cb on the schematic with no added wiring, which only lowers the overshoot, and show the
       lower edge with the largest expected wiring (for example 12 fF, 1.5 times the first
       layout's). Extraction then confirms both edges.
     - Cb is 1.8 um in three fingers. On the schematic with no added wiring the junctions of the
       stress rows reach at most 0.21 V (ff, -40 C, 1.32 V) and node 2 ends 0.06 V above VDD at
       tt and ss. With 6 fF added on node 2 and 2 fF on node 1, three times the layout's wiring,
       node 2 ends 0.095 V below VDD at ss, so the lower edge was shown with 6 fF rather than
       12 fF. The layout carries 1.8 fF on node 2 and 1.0 fF on node 1, and every S5 row and
       ``lsrcv_boost`` bind on its extracted netlist (``doc/study/iv_lsrcv_1.md``). MU1's gate
       stress is held by ``stress_lsrcv_mu1`` (1.52 V at most after extraction).
   * - R22
     - In the proposed arrangement MU0, MU1 and MU8 bring node 2 to VDD without Cb (0.004 V below
       VDD at ss with Cb removed), so the untimed ``lsrcv_boost``, S4 and S12 all pass a missing
       Cb. Only a timed sample sees it (0.5 ns after the edge, node 2 0.203 V above VDD with Cb,
       0.338 V below without).
     - high
     - Bound node 2 at a stated delay after nb crosses half of VDD, chosen so that the schematic
       without Cb fails, and add a fault that cuts the gate of Cb.
     - No timed row was needed at these sizes. The keeper MU8 (0.15 by 2 um) is weaker than the
       reviewer's, and without Cb node 2 ends the half-cycle 0.31 V (tt) and 0.33 V (ss) below
       VDD on the schematic, 0.27 V and 0.29 V with Cb's gate floating, so the untimed
       ``lsrcv_boost`` fails a missing Cb. The fault ``lsrcv_cb_gate`` cuts Cb's gate from node 1
       in the layout and must fail ``lsrcv_boost`` (0.255 V at tt and 0.284 V at ss in a scratch
       run).
   * - R23
     - With MU1 gated by out, node 1 joins node 2 as soon as out starts to fall, which feeds noise
       back: the least failing amplitude at tt falls from 0.249, 0.179 and 0.159 V to 0.232, 0.166
       and 0.149 V at 400 ps, 1 ns and 2 ns.
     - low
     - Run the noise-immunity study for both gate choices before choosing.
     - Open. MU1 is gated by out, and the node-3 inverter is gone, without the noise study of
       both choices. The study stands under ``todo:study_noise`` in ``signoff/pending``.
   * - R24
     - A 25% slew window (22% at ss) makes OpenSTA scale slews by 2.4 (2.7) into the kit's 20% to
       80%, and the scaled slew of sg13g2_inv_1 into 20 fF reads 10.7% (fall) and 11.0% (rise)
       under the simulated one, against 8.8% and 9.9% with the present window.
     - low
     - State the bias in the datasheet.
     - ``doc/characterisation.md`` states it ("Slews seen by kit cells"). With one decimal the
       window at ss is 21.2%, so the factor there is 2.8. No datasheet exists yet
       (``todo:datasheets``).
   * - R25
     - At 1.2 V the proposed 37.5% and 62.5% round to 38% and 62% (or 63%), and measuring at one
       pair and re-simulating at another differs by about 4% on a linear ramp.
     - low
     - Write the percentages with one decimal, and have characterisation read them from the
       written Liberty.
     - The decks and the Liberty carry one decimal (37.5% and 62.5% at tt, 39.4% and 60.6% at
       ss, 35.9% and 64.1% at ff). The decks take the thresholds from the ``levels``
       expressions, the same source the Liberty writer uses, rather than from the written file,
       and ``char/liberty.tcl`` fails when the cells of one library disagree.
   * - R26
     - The proposal calls the node-3 inverter XIN0, a name the plan gives the thesis's source
       driver, and drops Vddl and M2 without recording the departure from the thesis.
     - low
     - Rename the inverter, and note the departure from section 4.2 of the thesis in the CDL.
     - The node-3 inverter is gone with MU1 gated by out, and the CDL lists each departure from
       section 4.2 with its reason.

The reviewer found sound: the diagnosis of both faults, the threshold arithmetic at all three
supplies, delay thresholds at 50% of VDD (the kit's), and a boost fed from nb, which does not
depend on the line's step.
