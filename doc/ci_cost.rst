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
below on 2026-12-20. Core-minutes are the CPU time of a 2-core run where it
was read with ``time``, and wall time times two otherwise.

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
     - runs G and H
   * - unit tests
     - 31.2
     - 60.4
     - 1.5
     - 2
     - runs G and H for the wall times, run I for the CPU time
   * - schematic
     - 0.03
     - 0.03
     - 0
     -
     - runs G and H
   * - layout, LEF and GDS
     - 0.9
     - 1.1
     - 0.04
     - 2
     - runs G and H
   * - signoff extract
     -
     - 2.3
     - 0.08
     - 2
     - ``signoff extract``, run E of 2026-12-19
   * - signoff run, whole
     - 16.3
     - 20.0
     - 0.7
     -
     - runs G and H
   * - total of .ci/run
     - 49
     - 81
     - 2.3
     -
     - runs G and H

The runs are as follows. Run G is ``.ci/run`` on 8 cores and run H the same
under ``taskset -c 0,1``, whose whole CPU time was 135.5 s. Run I timed
``tclsh tests/run.tcl`` alone under ``taskset -c 0,1``: 52.9 s of wall time
and 90.3 s of CPU time, with 85 unit test cases, among them the
length steps of the model-bin test and its new case that must fail, which
add two model loads, and the review-run tests, which load no models. One
model load cost 9 s to 11 s of CPU time in these runs, against the 4 s that
the plan assumes for its characterisation budget. Run E of 2026-12-19
timed ``signoff extract`` alone on 2 cores.

Inside the whole signoff run of run H, the checks reported the times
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
     - 15
     - junctions in 7 rows with three kit cells
   * - lvs
     - 2
     - Magic extraction and netgen, 13 devices
   * - pex, lef, original
     - 2 to 4 each
     -
   * - faults
     - 3
     - one layout-form replay (keeper cut), which fails lvs
   * - logic, liberty, arcs
     - 0
     - not run, because no Liberty exists yet
   * - spec
     - 7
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
the recounted budgets of the plan. Only the rows marked measured come from
a run. The others take the plan's own budgets, because their stages do not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 40

   * - Stage
     - Core-minutes
     - Plan budget
     - Basis
   * - unit tests
     - 1.8
     - 2
     - measured 1.5 for one cell (run I); the model loads do not grow with
       the cell count, but the characteriser and bench tests are still to
       come
   * - layout, LEF and GDS
     - 0.3
     - 2
     - measured 0.04 a cell
   * - signoff extract
     - 0.5
     - 2
     - measured 0.08 for one cell
   * - characterisation at tt, ss and ff_n40C_1v95
     - 22
     - 22
     - plan budget, not measured; 18 model loads at the 9 s to 11 s of CPU
       time measured here would add about 2 core-minutes to the plan's
       basis of 4 s a load
   * - block flow
     - 8
     - 8
     - plan budget, not measured
   * - signoff run, drawn and models groups
     - 30
     - 30
     - drawn group measured at 26 s of wall time for six cells (run F);
       models group not measured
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
     - 96
     - 99
     - about 48 minutes of wall time on 2 cores if the stages keep both
       cores busy

The measured stages are all inside their budgets. The total still rests on
the unmeasured characterisation, models group, benches and fault replays,
which make up nearly all of it. The stage times are measured again when
each of those stages lands.
