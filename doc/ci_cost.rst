=====================
Ivdo CI stage costs
=====================

CI runs ``.ci/run``, which checks the tools and then runs ``make test``.
Each stage prints its wall time as ``stage NAME: T``. The figures below were
measured on the 8-core development machine, from a fresh clone with an
empty HOME. The 2-core figures come from the same runs under
``taskset -c 0,1``, which limits the whole run, ngspice and signoff
included, to two cores. The plan's bound is 60 minutes on 2 cores for six
cells and the block, and its stage budgets (section 11 of the plan) were
recounted to 99 core-minutes in all.


1. Measured stages
==================

The stages of ``make test`` with one cell, ivdo__fd_or8_1, and its study
bench beside the kit's OR8 tree took the times below on 2026-12-20, after
the characteriser moved to one ngspice session for each cell and corner.
Core-minutes are CPU time of a 2-core run read with ``time``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 28

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
     - Core-minutes
     - Plan budget
     - Run that made it
   * - tools
     - 0
     - 0
     - 0
     -
     - runs J3 and K3
   * - schematic
     - 0.02
     - 0.02
     - 0
     -
     - runs J3 and K3
   * - layout, LEF and GDS
     - 0.6
     - 0.5
     - 0.02
     - 2
     - runs J3 and K3
   * - signoff extract, the cell and three kit cells
     - 6.2
     - 6.4
     - 0.1
     - 2
     - runs J3 and K3
   * - characterisation at tt, ss and ff_n40C_1v95
     - 45.1
     - 72.8
     - 2.04 to 2.08
     - 22
     - runs J3 and K3 for the wall times, run C3 for the CPU time
   * - Verilog models
     - 0.05
     - 0.04
     - 0
     -
     - runs J3 and K3
   * - unit tests
     - 121.6
     - 136.1
     - 2.75
     - 2
     - run J4 for the 8-core time, run L4 for the 2-core time and the CPU
       time
   * - signoff run, whole
     - 42.8
     - 96.7
     - 3.3
     -
     - runs J3 and K3 for the wall times; runs C2, B2 and R2 for the
       groups below
   * - of which the models group
     -
     -
     - 1.0
     - 30 with the drawn group
     - run C2
   * - of which the benches at two corners
     -
     - 22 to 26
     - 0.7 to 0.8
     - 13
     - run B2
   * - of which the fault replays
     -
     - 88
     - 1.5
     - 20
     - run R2
   * - total of .ci/run
     - 210
     - 313
     - 7.3
     -
     - run J4 for the 8-core time; run K3, before the dfd circuit study,
       for the 2-core time and the CPU time, not measured again

The runs are as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - J4
     - ``.ci/run`` on 8 cores from a fresh clone with an empty HOME, after
       the dfd circuit study landed: 210 s, with 345 unit cases
   * - L4
     - ``make unit`` under ``taskset -c 6,7`` in a clone made before the
       study's design review: 136.1 s of wall time and 164.8 s of CPU time
       for 343 cases, against
       142.4 s for 269 cases in run L3. The new cases are those of the
       study driver, the dfd figures of the bench, the study schematics
       and the size reader's study marks, and the model-bin test now runs
       the low-threshold sizes of the dfd form at seven corners
   * - J3
     - ``.ci/run`` on 8 cores from a fresh clone with an empty HOME, on the
       commit that moved the characteriser to sessions
   * - K3
     - the same under ``taskset -c 0,1``: 436 s of CPU time in all
   * - C3
     - ``make lib`` alone under ``taskset -c 0,1`` in a fresh clone after
       ``make extract``, twice: 82 s and 83 s of wall time, 122.6 s and
       125.0 s of CPU time for one cell at three corners, three ngspice
       sessions; its Liberty files equal those committed in lib/, byte for
       byte
   * - C1
     - the same before the change, with two ngspice runs a cell and corner
       (a side-state run and a sweep): 124 s of wall time and 192 s of CPU
       time
   * - J2
     - ``.ci/run`` on 8 cores from a fresh clone with an empty HOME, after
       the study bench landed and before the characteriser moved to
       sessions: 203 s
   * - K2
     - the same under ``taskset -c 0,1``: 330 s, 7.5 core-minutes of CPU
       time in all
   * - C2
     - ``signoff run signoff/ivdo.toml --only models`` under
       ``taskset -c 0,1`` after run C1: 31.6 s of wall time and 59.3 s of
       CPU time; logic, liberty and arcs passed at three corners
   * - L3
     - ``tclsh tests/run.tcl`` alone under ``taskset -c 0,1`` in the
       clone of run K3: 115 s of wall time and 142.4 s of CPU time for 269
       cases. tests/bench.test alone took 74.8 s to 87.4 s of CPU time in
       two runs, tests/modelbin.test 64 s to 72 s and tests/char.test 12 s
   * - B2
     - ``signoff run signoff/ivdo.toml --only spec`` under
       ``taskset -c 0,1`` in the clone of an earlier run, twice: 22.0 s and 25.6 s of
       wall time, 41.2 s and 46.5 s of CPU time, for four bench sessions
       (fd_or8 and kit_or8 at tt and ss)
   * - R2
     - ``signoff run signoff/ivdo.toml --only faults`` under
       ``taskset -c 0,1`` in the same clone as run B2: 88.4 s of wall time and
       92.3 s of CPU time for the two keeper-cut replays, the design form
       with its layout build, extraction and two bench sessions

Each sweep of one cell at one corner runs about 300 transients, 250 of
them arc points and 45 input-pin points, at about 0.2 s each. Its time
step follows the fastest edge of each point and never exceeds 5 ps where
an edge is faster than 200 ps. Against a fixed 5 ps step this moved no
table entry of fd_or8 at tt by more than 0.4 % and cut the sweep from 61 s
to 54 s on one core. A coarser step of 20 ps moved slews by up to 14 %,
and was not used. The side-state comparison and the sweep share one
session, so the models load once for each cell and corner. That took the
stage from 192 s to 123 s of CPU time (runs C1 and C3) and moved no
table entry.

Inside the whole signoff run of run J3, the checks reported the times
below. They run side by side, so the times overlap.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Check
     - Time (s)
     - What it did
   * - drc
     - 7
     - the kit's KLayout deck and Magic's full rules on one cell
   * - abutment
     - 14
     - junctions in 7 rows with three kit cells
   * - lvs
     - 1
     - Magic extraction and netgen, 13 devices
   * - pex, lef, original, rebuilt
     - 1 to 2 each
     - rebuilt compares the LEF, the schematic, three Liberty files and the Verilog model
   * - logic
     - 15
     - every input state with the configured precharge, three corners
   * - liberty
     - 3
     - OpenSTA and Yosys reads, views, senses and specify delays
   * - arcs
     - 16
     - 127 items: delays, slews, capacitances, leakage states and energies at three corners
   * - spec
     - 22
     - four bench sessions, fd_or8 and kit_or8 at tt and ss, for 7 rows with limits and 14 without
   * - faults
     - 20
     - the keeper-cut replays: the design form fails fd_or8_hold_x_pct at two corners, the layout form fails lvs


2. Two drawn cells
==================

With ivdo__dfd_or8_1 drawn beside ivdo__fd_or8_1, ``.ci/run`` on a fresh
clone with an empty HOME under ``taskset -c 0,1`` (run K5, 2026-12-20)
passed in 1457 s, 24.3 minutes, with 486 unit cases passed and the run
ending in SIGNOFF OPEN. Its stages took the times below; the CPU time of
each stage comes from the separate runs named beside it, on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Stage
     - 2 cores (s)
     - Core-minutes
     - Run for the CPU time
   * - tools, schematic, Verilog models
     - 0.2
     - 0
     - run K5
   * - layout, LEF and GDS
     - 2.0
     - 0.03
     - run K5
   * - signoff extract, two cells and three kit cells
     - 13.7
     - 0.2
     - run K5
   * - characterisation at tt, ss and ff_n40C_1v95
     - 1004
     - 27.4
     - run C4: ``make lib`` on 8 cores, 502 s of wall time and 1647 s of
       CPU time for six sessions
   * - unit tests
     - 226.6
     - 4.5
     - run L5: ``tclsh tests/run.tcl`` on 8 cores, 211 s of wall time and
       273 s of CPU time for 486 cases; each file run alone,
       tests/bench.test took 126 s of CPU time, tests/modelbin.test 110 s,
       tests/char.test 53 s and the others 8 s together
   * - signoff run, whole
     - 209.8
     - 5.7
     - run L1 of the datasheet, section 6.6: 104 s of wall time and 342 s
       of CPU time on 8 cores
   * - total of .ci/run
     - 1457
     - 38.1
     - run K5: 2287 s of CPU time in all

The characterisation of the dfd cell takes 25.3 core-minutes of the 27.4,
against about 2.1 for fd_or8 (run C3). Its output settles slowly: at ss the
windows run to 209 ns at the slowest grid point, and a point with a fast
input edge keeps the 5 ps step over the whole window. On 2 cores the stage
ends on the dfd session at ss alone, so it takes 16.7 minutes of wall
time. The stage's budget of the plan is 22 core-minutes for six cells.
With the 16-input cells at 1.8 times their 8-input cells and the ccd
cells between fd_or8 and dfd_or8, six cells come to 80 to 147
core-minutes, four to seven times the budget, and CI on 2 cores would pass
60 minutes. The stage stays listed in signoff/pending
(``review:ci:stage_budgets``). Ways to bring it down, none of them built:
a settling time per corner, a time step that follows the output's edge in
the window's tail, and fewer points at the heaviest load for the dfd cell.


3. Six cells on 2 cores
=======================

A throwaway copy of the project listed six cells (ivdo__fd_or8_1 under
three names and the same generator at fan-in 16 under three names) and ran
``signoff run --only drawn`` under ``taskset -c 0,1`` on 2026-12-19 (run F). Every drawn
check passed. The drawn group took 26 s of wall time, with abutment the
longest at 25 s for 150 junctions in 16 rows, against 13 s for one cell. The
dfd and ccd cells have more devices than fd, so their drc and lvs will take
somewhat longer than these copies did.


4. Projection before the dfd cell
=================================

This projection was made before the dfd cell was drawn, and section 2
replaces its characterisation row.

The projection below is for six cells and the block on 2 cores, against
the recounted budgets of the plan. The 16-input cells have 18 timed arcs
against 10 and 17 input pins against 9, so their characterisation
sessions are taken as 1.8 times as long as fd_or8's, model load included.
Only the rows marked measured come from a run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 40

   * - Stage
     - Core-minutes
     - Plan budget
     - Basis
   * - unit tests
     - 4.1
     - 2
     - measured 2.75 for one cell and the study's parts (run L4), 2.37
       before them (run L3), 1.25 to 1.45 of it tests/bench.test; the
       model loads do not grow with the cell count, and the dfd and ccd
       benches are taken to add half of fd_or8's bench tests each, for
       their own figure kinds
   * - layout, LEF and GDS
     - 0.3
     - 2
     - measured 0.02 a cell
   * - signoff extract
     - 0.4
     - 2
     - measured 0.06 a cell
   * - characterisation at tt, ss and ff_n40C_1v95
     - 17.3
     - 22
     - measured 2.04 to 2.08 for fd_or8 (run C3); three 8-input cells at
       2.06 and three 16-input cells at 3.7
   * - block flow
     - 8
     - 8
     - plan budget, not measured
   * - signoff run, drawn and models groups
     - 9
     - 30
     - models group measured at 1.0 for fd_or8 (run C2), taken as 1.0 an
       8-input and 1.6 a 16-input cell; drawn group measured at 26 s of
       wall time for six cells (run F)
   * - signoff run, benches at two corners
     - 4
     - 13
     - measured 0.7 to 0.8 for four sessions (run B2), about 11 s of CPU
       time a session; 20 sessions of the plan, counted as fd_or8's
   * - signoff run, fault replays
     - 12
     - 20
     - measured 1.5 for one design-form and one layout-form replay (run
       R2); 14 design-form replays of about 0.75 and 7 layout-form
       replays of a few seconds
   * - total
     - 54.4
     - 99
     - about 27 minutes of wall time on 2 cores if the stages keep both
       cores busy

Characterisation is projected at 17.3 core-minutes against its budget of
22, on the same basis as before, now that the models load once for each
cell and corner. The dfd and ccd cells have more devices than fd, so their
points will cost more than fd_or8's. If their sessions cost 40 % more than
fd_or8's, the stage reaches 22, so each is measured against the budget
when it lands. The unit tests took 2.75 core-minutes against their budget
of 2 (run L4) and stay listed in signoff/pending. The dfd circuit study
(``make study``) is not a CI stage. Its run S1 of the Ivdo circuit study,
43 variants at five corners, took about 15 minutes of wall time with
eight sessions at once on the 8-core machine. The models group is well inside
its share, which leaves room in the 30 core-minutes that it shares with
the drawn group.


5. Faults, cross-checks and the reference bench
===============================================

With the four design-form faults of the dfd cell, its cross-checks, the
stuck operating point and the reference form's bench in, ``.ci/run`` on a
fresh clone with an empty HOME under ``taskset -c 0,1`` (run K6,
2026-12-20) passed in 1813 s, 30.2 minutes, with 556 unit cases passed
and the run ending in SIGNOFF OPEN. The same clone's twin under
``taskset -c 2-7`` (run J6) passed in 993 s. The stages took the times
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage
     - K6, 2 cores (s)
     - J6, 6 cores (s)
     - Change against K5 (s)
   * - tools, schematic, Verilog models
     - 0.2
     - 0.1
     - 0
   * - layout, LEF and GDS
     - 1.5
     - 1.7
     - -0.5
   * - signoff extract
     - 10.6
     - 11.4
     - -3.1
   * - characterisation
     - 1003.8
     - 461.1
     - -0.2
   * - unit tests
     - 330.3
     - 302.2
     - +103.7
   * - signoff run, whole
     - 466.4
     - 217.0
     - +256.6
   * - total
     - 1813
     - 993
     - +356

The signoff run grew by the reference form's bench (two sessions), the
stuck operating point in every dfd session, the kick's quiet run and AC
point, and four fault replays of the design form, each a layout, an
extraction and one or two bench sessions: the faults check took 133 s on
6 cores in run J6.

The unit tests took 332 s of CPU time, 5.5 core-minutes, against the
plan's 2, each file run alone in the K6 clone after its CI run with
build/test emptied first (run L6). The costs of the files are listed
below, beside run L5 of section 2.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - File
     - L6, CPU (s)
     - L5, CPU (s)
     - Cases
   * - tests/bench.test
     - 125.1
     - 126
     - 165
   * - tests/xcheck.test
     - 89.9
     - new
     - 15
   * - tests/modelbin.test
     - 67.5
     - 110
     - 56
   * - tests/char.test
     - 41.3
     - 53
     - 77
   * - the other nine files, tests/sta.test 4.4 s of them
     - 8.2
     - 8
     - 243

The model-bin test now runs corners that share a model section and
supply in one deck, with one model load for both, and its keeper case
shares the cell sizes' run, which took it from 110 s to 67.5 s. The
characteriser's two dfd energy checks share one ngspice run, and the
bench test's typical run and leakage path run in the test's own process,
the latter with only the static run simulated. The new work added about
40 s of stuck operating points to tests/bench.test, one model load each,
and tests/xcheck.test, whose shared bench session on the extracted dfd
cell is about 45 s of its 90 s. Each model load costs 6.5 s to 10 s, so
the files' fifteen loads and four bench sessions hold the stage well
above 2 core-minutes. ``plan:ci:unit_budget`` stays in signoff/pending.
