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
     - ``make extract`` writes ``build/extracted/CELL.spice``. Characterisation reads it from the
       characterisation step on.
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
     - ``[[rebuilt]]`` for ``cells/*/*.lef`` against ``build/views/*.lef`` in ``signoff run``.
       Liberty and Verilog entries come with characterisation.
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
     - The characterisation step, which times one arc of iv_buf_24 first.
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
     - The iv_lsdrv_4 step.
   * - R13
     - An n-well island for MU0 and MU1 of iv_lsrcv_1 needs 1.8 um (NW.b1) to every other well
       in a 3.78 um row.
     - medium
     - The junction rows of S5 decide whether the island is needed. If it is, the cell grows.
     - The iv_lsrcv_1 step. ``tech/check_template.py`` already fails any NWell island or
       ThickGateOx region that reaches a side edge (``tests/test_template.py``).
