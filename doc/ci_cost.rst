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

The stages of ``make test`` with one cell, ivdo__fd_or8_1, took the times
below on 2026-12-20, after the characteriser landed. Core-minutes are CPU
time of a 2-core run read with ``time``.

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
     - runs J and K
   * - schematic
     - 0.02
     - 0.02
     - 0
     -
     - runs J and K
   * - layout, LEF and GDS
     - 0.8
     - 0.6
     - 0.02
     - 2
     - runs J and K
   * - signoff extract
     - 2.7
     - 1.9
     - 0.06
     - 2
     - runs J and K
   * - characterisation at tt, ss and ff_n40C_1v95
     - 72.6
     - 111.0
     - 3.2
     - 22
     - runs J and K for the wall times, run C1 for the CPU time
   * - Verilog models
     - 0.05
     - 0.06
     - 0
     -
     - runs J and K
   * - unit tests
     - 59.7
     - 68.3
     - 2.03
     - 2
     - runs J and K for the wall times, run L for the CPU time
   * - signoff run, whole
     - 23.3
     - 37.2
     - 1.0
     -
     - runs J and K for the wall times, run C2 for the models group
   * - total of .ci/run
     - 160
     - 219
     - 5.8
     -
     - runs J and K

The runs are as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - J
     - ``.ci/run`` on 8 cores from a fresh clone with an empty HOME
   * - K
     - the same under ``taskset -c 0,1``, 5.8 core-minutes of CPU time in all
   * - C1
     - ``make lib`` alone under ``taskset -c 0,1`` in a copy of the project:
       124 s of wall time and 192 s of CPU time for one cell at three
       corners, six ngspice runs (a side-state run and a sweep at each
       corner); its Liberty files equal those committed in lib/
   * - C2
     - ``signoff run signoff/ivdo.toml --only models`` under
       ``taskset -c 0,1`` after run C1: 31.6 s of wall time and 59.3 s of
       CPU time; logic, liberty and arcs passed at three corners
   * - L
     - ``tclsh tests/run.tcl`` alone under ``taskset -c 0,1``: 78 s of wall
       time and 122 s of CPU time for 174 cases. Of the test files,
       modelbin.test took 91 s of CPU time (seven model loads and the
       length steps), char.test 16.5 s (two ngspice runs) and sta.test 3.9 s

Each sweep of one cell at one corner runs about 300 transients, 250 of
them arc points and 45 input-pin points, at about 0.2 s each. Its time
step follows the fastest edge of each point and never exceeds 5 ps where
an edge is faster than 200 ps. Against a fixed 5 ps step this moved no
table entry of fd_or8 at tt by more than 0.4 % and cut the sweep from 61 s
to 54 s on one core. A coarser step of 20 ps moved slews by up to 14 %,
and was not used. The side-state run loads the models once more for each
cell and corner, about 9 s of CPU time.

Inside the whole signoff run of run J, the checks reported the times below.
They run side by side, so the times overlap.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Check
     - Time (s)
     - What it did
   * - drc
     - 11
     - the kit's KLayout deck and Magic's full rules on one cell
   * - abutment
     - 16
     - junctions in 7 rows with three kit cells
   * - lvs
     - 3
     - Magic extraction and netgen, 13 devices
   * - pex, lef, original, rebuilt
     - 2 to 4 each
     - rebuilt compares the LEF, the schematic, three Liberty files and the Verilog model
   * - logic
     - 18
     - every input state with the configured precharge, three corners
   * - liberty
     - 4
     - OpenSTA and Yosys reads, views, senses and specify delays
   * - arcs
     - 14
     - 127 items: delays, slews, capacitances, leakage states and energies at three corners
   * - faults
     - 3
     - one layout-form replay (keeper cut), which fails lvs
   * - spec
     - 4
     - not run, because the study bench does not exist yet


2. Six cells on 2 cores
=======================

A throwaway copy of the project listed six cells (ivdo__fd_or8_1 under
three names and the same generator at fan-in 16 under three names) and ran
``signoff run --only drawn`` under ``taskset -c 0,1`` on 2026-12-19 (run F). Every drawn
check passed. The drawn group took 26 s of wall time, with abutment the
longest at 25 s for 150 junctions in 16 rows, against 13 s for one cell. The
dfd and ccd cells have more devices than fd, so their drc and lvs will take
somewhat longer than these copies did.


3. Projection
=============

The projection below is for six cells and the block on 2 cores, against
the recounted budgets of the plan. The 16-input cells have 18 timed arcs
against 10 and 17 input pins against 9, so their sweeps are taken as 1.8
times as long as fd_or8's, and their side-state runs twice as long. Only
the rows marked measured come from a run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 40

   * - Stage
     - Core-minutes
     - Plan budget
     - Basis
   * - unit tests
     - 2.0
     - 2
     - measured 2.03 for one cell (run L); the model loads do not grow with
       the cell count, but the bench tests are still to come
   * - layout, LEF and GDS
     - 0.3
     - 2
     - measured 0.02 a cell
   * - signoff extract
     - 0.4
     - 2
     - measured 0.06 a cell
   * - characterisation at tt, ss and ff_n40C_1v95
     - 26
     - 22
     - measured 3.2 for fd_or8 (run C1); three 8-input cells at 3.2 and
       three 16-input cells at 5.5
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
     - 13
     - 13
     - plan budget, not measured
   * - signoff run, fault replays
     - 20
     - 20
     - one layout-form replay measured at 3 s; the 14 design-form replays
       each run a bench session, not measured
   * - total
     - 79
     - 99
     - about 40 minutes of wall time on 2 cores if the stages keep both
       cores busy

Characterisation is projected at 26 core-minutes against its budget of 22,
and the unit tests took 2.03 against theirs of 2. Both stay listed in
signoff/pending until they are made cheaper. The first candidates for the
characterisation are one model load a cell and corner instead of two, and
shorter settling before and after each arc's edge, which cut a sweep to
40 s but moved one energy of the CLK arcs by 20 %, so the settling has to
be set arc by arc. The dfd and ccd cells have more devices than fd, so their
points will cost more than fd_or8's. The models group is well inside its
share, which leaves room in the 30 core-minutes that it shares with the
drawn group.
