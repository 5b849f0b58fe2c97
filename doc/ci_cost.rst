=====================
Ivdo CI stage costs
=====================

CI runs ``.ci/run``, which checks the tools and then runs ``make test``.
Each stage prints its wall time as ``stage NAME: T``. The figures below were
measured on 2026-12-19 on the 8-core development machine, from a fresh clone
with an empty HOME. The 2-core figures come from the same runs under
``taskset -c 0,1``, which limits the whole run, ngspice and signoff
included, to two cores. The plan's bound is 60 minutes on 2 cores for six
cells and the block.


1. Measured stages
==================

The stages of ``make test`` with one cell, ivdo__fd_or8_1, took the times
below. Core-minutes are the CPU time of the 2-core run where it was read
with ``time``, and wall time times two otherwise.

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
     - .ci/run, run A and run B
   * - unit tests
     - 17.9
     - 38.2
     - 1.1
     - 1
     - ``tclsh tests/run.tcl`` after the past-limit case was cut to two
       corners, runs C and D
   * - schematic
     - 0.02
     - 0.02
     - 0
     -
     - run A and run B
   * - layout, LEF and GDS
     - 0.6
     - 0.9
     - 0.03
     - 2
     - run A and run B
   * - signoff extract
     -
     - 2.3
     - 0.08
     - 2
     - ``signoff extract``, run E
   * - signoff run, whole
     - 14.1
     - 17.1
     - 0.6
     -
     - run A and run B
   * - total of .ci/run
     - 34
     - 81
     -
     -
     - run A and run B, before the past-limit case was cut

The runs are as follows. Run A is ``.ci/run`` on 8 cores and run B the same
under ``taskset -c 0,1``. Both ran the past-limit case of the model-bin test
at all seven corners, which gave 62.7 s of unit tests on 2 cores (2.1
core-minutes, twice the budget). The case now runs at tt_025C_1v80 and
ss_100C_1v60 only, which still tells a rejected size from an accepted one,
and runs C (8 cores) and D (2 cores) timed the unit tests alone after that
change. Run E timed ``signoff extract`` alone on 2 cores.

Inside the whole signoff run of run B, the checks reported the times
below. They run side by side, so the times overlap.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Check
     - Time (s)
     - What it did
   * - drc
     - 10
     - the kit's KLayout deck and Magic's full rules on one cell
   * - abutment
     - 13
     - 15 junctions in 7 rows with three kit cells
   * - lvs
     - 2
     - Magic extraction and netgen, 13 devices
   * - pex, lef, original
     - 2 to 3 each
     -
   * - faults
     - 3
     - one layout-form replay (keeper cut), which fails lvs
   * - logic, liberty, arcs
     - 0
     - not run, because no Liberty exists yet
   * - spec
     - 3
     - not run, because the study bench does not exist yet


2. Six cells on 2 cores
=======================

A throwaway copy of the project listed six cells (ivdo__fd_or8_1 under
three names and the same generator at fan-in 16 under three names) and ran
``signoff run --only drawn`` under ``taskset -c 0,1`` (run F). Every drawn
check passed. The drawn group took 26 s of wall time, with abutment the
longest at 25 s for 150 junctions in 16 rows, against 13 s for one cell. The
dfd and ccd cells have more devices than fd, so their drc and lvs will take
somewhat longer than these copies did.


3. Projection
=============

The projection below is for six cells and the block on 2 cores. Only the
rows marked measured come from a run. The others take the plan's own
budgets, because their stages do not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Stage
     - Core-minutes
     - Basis
   * - unit tests
     - 1.5
     - measured 1.1 for one cell; seven model loads whatever the cell count,
       plus the characteriser and bench tests still to come
   * - layout, LEF and GDS
     - 0.2
     - measured 0.03 a cell
   * - signoff extract
     - 0.5
     - measured 0.08 for one cell
   * - characterisation at tt and ss
     - 16
     - plan budget, not measured
   * - block flow
     - 8
     - plan budget, not measured
   * - signoff run, drawn group
     - 1
     - measured 26 s of wall time for six cells (run F)
   * - signoff run, models group
     - 30
     - plan budget, not measured
   * - signoff run, benches at two corners
     - 8
     - plan budget, not measured
   * - signoff run, 18 fault replays
     - 15
     - one layout-form replay measured at 3 s; the twelve design-form
       replays each run a bench session, not measured
   * - total
     - 80
     - about 40 minutes of wall time on 2 cores if the stages keep both
       cores busy

The measured stages are all far inside their budgets, except the unit tests,
which sit at 1.1 core-minutes against 1. The total still rests on the
unmeasured characterisation, models group and fault replays, which make up
nearly all of it. The stage times are measured again when each of those
stages lands.
