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
     - The iv_lsrcv_1 and iv_bsdrv_4 steps. Until then ``todo:spec_stress`` stands in
       ``signoff/pending``.
   * - R7
     - At 0.8 V and 1.0 V the hold windows of S1 and S2 overlapped, so a driver stuck between
       them passed.
     - high
     - S3 bounds the swing at each supply (0.40, 0.25 and 0.10 V).
     - Rows ``lsdrv_swing_1v2``, ``lsdrv_swing_1v0`` and ``lsdrv_swing_0v8`` in
       ``signoff/ivlane.spec.toml``. Their bench comes with iv_lsdrv_4.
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
     - One issue per cell or study. The fast corner waits until CI time allows it.
     - The order of work in the plan.
   * - R11
     - An sg13_hv_pmos header that carries the output stage's peak current is over 100 um wide.
     - medium
     - The header is sized by a bench against its delay penalty before it is drawn, and the
       datasheet states its width and the cell's area.
     - The iv_bufsl_8 step.
   * - R12
     - Liberty thresholds followed each corner's measured swing, while signoff's ``levels`` is one
       value per pin, so the input ramps differed at ss.
     - medium
     - The low-swing levels are defined once as vdd expressions in ``signoff/ivlane.toml``, and
       characterisation reads the same entries.
     - The iv_lsdrv_4 step. As groundwork, characterisation already reads its corners from
       ``signoff/ivlane.toml`` through ``char/toml.tcl`` (``tests/toml.test``), which is where it
       will read the ``levels`` entries.
   * - R13
     - An n-well island for MU0 and MU1 of iv_lsrcv_1 needs 1.8 um (NW.b1) to every other well
       in a 3.78 um row.
     - medium
     - The junction rows of S5 decide whether the island is needed. If it is, the cell grows.
     - The iv_lsrcv_1 step. ``tech/check_template.py`` already fails any NWell island or
       ThickGateOx region that reaches a side edge (``tests/test_template.py``).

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
     - The three rows, pending until the iv_lsdrv_4 step. The decay figures come from
       ``benches/clamp_decay.sp``, run with ngspice 45 at both corners on 2026-12-19.
   * - C2
     - iv_lsrcv_1 is checked only while its boost is renewed every 2 ns. A bit held for 100 us
       at ss and 125 C loses the boosted charge to leakage (1 nA on 10 fF is 0.1 V per us), and
       X can leave its rail.
     - high
     - iv_lsrcv_1 must have a static path that holds X in both states. Rows ``lsrcv_hold_low``
       and ``lsrcv_hold_high`` hold A at each low-swing level for 100 us before one edge.
     - The two rows, pending until the iv_lsrcv_1 step.
   * - C3
     - Two iv_lsrcv_1 stacked in rows that share a VSS rail leave an NWell island 0.69 um of
       height between NW.b1 (1.8 um) to the row above (its NWell starts at 3.39 um) and to the
       mirrored island below, which leaves 0.07 um of PMOS diffusion inside the 0.31 um
       enclosure. An island that passes alone fails DRC for a user who stacks the cell.
     - high
     - A cell with an island is two rows tall, with the island astride the central VSS rail,
       and is checked abutted to itself on all four sides. This changes the template, so it gets
       its own design review before iv_lsrcv_1 is drawn.
     - ``todo:lsrcv_island_rows`` in ``signoff/pending``. The S5 junction rows decide first
       whether the island is needed at all.
