=========================
Ivdo design review table
=========================

This table holds every design finding against the plan of the Ivdo cell
library. Each row gives the case that fails, its severity, the fix or the
reason for none, and the test or run that covers it. The findings come
from three rounds of review of the plan and from the design reviews of
the steps that built the dfd cell (sections 11, 12, 14 and 15), with
the findings filed after landing in section 16. The first review's ten
findings and its note below the bar are entered in section 3. Each of the second
review's five cases was run as the shortest schematic sketch that could
show it, and the cases that held are entered in section 4. The plan's own
second round, after the dfd cell changed, is entered in section 5 as it
was reported, with no run of the project's own.

The sketch runs of section 4 were first made on 2026-12-19 by a shell
script. They were made again on 2026-12-20 by bench/review/run.tcl, which
runs them through the project's ngspice driver with one thread each, and
section 6 lists them. A figure names the run and the date that made it.
Section 10 compares one figure of each kind with a second simulation or a
hand calculation.


1. Parts built
==============

The parts of the plan stand as below. A row whose test belongs to a part
not built is held open by a row of the pending list, and the table gives
that row's key.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Part
     - State
   * - ivdo__fd_or8_1 schematic, layout, LVS and DRC
     - built
   * - model-bin unit test, at every corner of the corner table, with the
       length steps of every device longer than its minimum
     - built
   * - characteriser, Verilog models, and Liberty at tt_025C_1v80,
       ss_100C_1v60 and ff_n40C_1v95
     - built
   * - study bench of ivdo__fd_or8_1 and the kit's OR8 tree, with its
       rows, cross-checks and the keeper-cut fault in both forms
     - built
   * - study bench of ivdo__dfd_or8_1 on its extracted netlist, with its
       rows, cross-checks, stuck operating point and the four faults in
       both forms; the reference form's bench on its schematic
     - built
   * - study bench of the ccd cell
     - not built
   * - dfd circuit study, with the reference and library forms measured on
       schematics (circuit study, section 2)
     - built
   * - ivdo__dfd_or8_1 drawn, with the NOR on KG, KG's restore in
       precharge and the DYN keeper on X
     - built
   * - ivdo__ccd_or8_1
     - not built
   * - tag-compare block and its hold STA
     - not built
   * - 16-input cells
     - not built
   * - ff_n40C_1v95 as the third corner of signoff/ivdo.toml
     - built
   * - signoff/ivdo_corners.toml, make corners and its mismatch samples
     - not built

signoff/ivdo.toml holds tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, the
last for Liberty and the block's hold STA. The study rows run at tt and
ss. The plan, section 6, has seven corners, and ff_100C_1v95 is among the
corners of make corners. The model-bin unit test already runs all seven.

Keys under ``ivdo:`` are signoff's own. Keys under ``plan:`` stand for
parts of the plan. Those of section 5 were added to the pending list with
that section. Keys under ``review:`` come from the second review, stand in
the pending list too, and are listed again in section 9.


2. Severity
===========

Severity is graded as below.

.. list-table::
   :header-rows: 1
   :widths: 15 65

   * - Grade
     - Meaning
   * - high
     - A cell gives a wrong output, a planted fault survives, or the flow
       cannot finish.
   * - medium
     - A figure reads wrong or is missing, or a check passes a worse state
       than the one it should judge.
   * - low
     - A stale view could pass unnoticed, with no wrong result yet.


3. Findings of the first review
===============================

The first review's findings are listed below in its own order. Every fix is
now part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 18

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending row
   * - A1
     - With idle inputs the eight off legs of fd_or8 leak too little to move
       DYN in a 1 us hold. The keeper-cut fault then keeps X low and
       survives. dfd and ccd behave alike.
     - high
     - hold_x_pct holds every input at 20 % of VDD through 1 ms of
       evaluation at a 1 us maximum step.
     - Spec row fd_or8_hold_x_pct, which the design form of the keeper-cut
       fault must fail, and the same rows of dfd and ccd. Section 6.4 shows
       the bench separating the two cells.
     - closed for fd_or8 (run R1 of the Ivdo datasheet, section 2.6);
       dfd and ccd under ``plan:spec:dfd_or8_rows`` and
       ``plan:spec:ccd_or8_rows``
   * - A2
     - The block flow buffers the vref port by default. Every dfd VREF pin
       then sits at VPWR while DRC and LVS still pass.
     - high
     - The vref net is set dont_touch before global placement.
     - A project test that fails unless the final netlist's vref net holds
       only the port and the dfd VREF pins.
     - ``plan:block:vref_net_test``
   * - A3
     - With M1's gate on VGND, SA rises to about VDD less a threshold and M2
       still discharges DYN. Every logic vector passes and the ccd
       footer-tie fault survives.
     - high
     - A window row on sa_high_mv, named by the fault entry.
     - The sa_high_mv row of ccd and the ccd footer-tie fault entries.
     - ``plan:spec:ccd_or8_rows``,
       ``plan:fault:ccd_or8_footer_tie_design``
   * - A4
     - A spec row holds one number at every corner. A millivolt floor on X
       cannot be met at ss_100C_1v60 and is loose at tt.
     - medium
     - x_high_pct, hold_x_pct and x_prehigh_pct are printed in percent of
       the corner's VDD.
     - Spec rows fd_or8_x_high_pct, fd_or8_hold_x_pct and
       fd_or8_x_prehigh_pct at tt and ss, and the same rows of dfd and ccd.
     - ``ivdo:spec:fd_or8_x_high_pct``
   * - A5
     - signoff rejects a cells configuration without a typical and a slow
       corner, so a corners file with only the extra corners stops make
       corners.
     - medium
     - signoff/ivdo_corners.toml holds every corner of the plan, section 6.
     - One run of make corners in the study step.
     - ``plan:corners:ivdo_corners``
   * - A6
     - An ideal clock source takes back on the falling edge what it gave on
       the rising edge. Clock energy nets to near zero and the FOM favours
       fd.
     - high
     - CLK is driven through sky130_fd_sc_hd__clkbuf_4 on its own supply
       VCLK, less the unloaded buffer's figures in the same session.
     - The cclk_ff and eclk_fj cross-checks.
     - closed (tests/bench.test)
   * - A7
     - The UNA difference has the same sign at Vn = 0 and at VDD, so the
       bisection cannot bracket and no FOM is printed.
     - medium
     - The bracket runs from 50 mV to VDD. It must be negative at 50 mV and
       positive at VDD, and a bracket that fails is an error.
     - The UNA tests and the 10 mV sweep cross-check.
     - closed (tests/bench.test)
   * - A8
     - At ss_100C_1v60 with CLK low and A0 high, MPre loses to the leg and
       M1 and MP turns on. The sketch with M5 0.42 um gives DYN 0.28 V, X
       20.8 % of VDD and 113 uA (run case3_dfd_prehigh, 2026-12-20).
     - medium
     - M5 is sized against MP for this state at ss and sf, and resized with
       MP. B3 changes the state it is sized for.
     - The x_prehigh_pct row of dfd and signoff's logic check.
     - ``plan:spec:dfd_or8_rows``,
       ``plan:cell:ivdo__dfd_or8_1``
   * - A9
     - The CI budget as first planned came to 65 minutes on 2 cores, against
       a bound of 60.
     - high
     - Budgets in core-minutes, a fixed 5 by 5 grid (4,200 points), one
       ngspice process an arc, stated maximum steps and 18 fault entries.
     - The stage times that make test prints. Unit tests, schematic,
       layout and signoff run are timed now. The other stages do not exist
       yet.
     - ``review:ci:stage_budgets``
   * - A10
     - dfd's DYN has no DC pull-up in evaluation. An operating point
       settles far below the transient's level, which keeps falling. The
       sketch's DYN is 588 mV at 2 ns and 117 mV at 1 ms
       (run case1_dfd_long_eval, 2026-12-20).
     - medium
     - dyn_low_mv is taken at the end of evaluation at the 4 ns period and
       compared with M2's DC curve at the discharge current then flowing.
       The operating-point check stays for sa_high_mv of ccd.
     - The dyn_low_mv and sa_high_mv cross-checks.
     - ``plan:crosscheck:dyn_low_mv``
   * - A11
     - Below the bar. The committed Verilog models had no [[rebuilt]]
       entry, so a stale specify delay within the table's range would pass.
     - low
     - A [[rebuilt]] entry for the Verilog models.
     - signoff's rebuilt check.
     - ``plan:views:verilog``


4. Findings of the second review
================================

The cases below held in their sketches. Their figures are in section 6,
and the cases that did not enter are in section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 18

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending row
   * - B1
     - With CLK and A0 held high, DYN and FOOT drain together through M2.
       FOOT falls 70 to 80 mV a decade, M4 charges KG back to VREF, and MN
       pulls the true high X down. With MN 2 um X is at 10.1 % of VDD after
       1 us (run case1_dfd_long_eval, 2026-12-20).
     - high
     - KG is driven by a VREF-supplied NOR of FOOT and X, so KG stays low
       while X is high. In the sketch X then stays at 99.9 % of VDD or more
       after 1 ms at every MN width run.
     - A new dfd row, X above 90 % of VDD after 1 ms of evaluation with one
       input high.
     - ``review:spec:dfd_or8_x_high_long_pct``
   * - B3
     - With CLK low, all eight inputs high pull DYN lower than A0 alone.
       With the M5 that holds A0 alone under 10 % (0.84 um), X reaches
       13.2 % of VDD and the supply current rises from 117 uA to 155 uA
       (run case3_dfd_prehigh, 2026-12-20).
     - medium
     - x_prehigh_pct and leak_prehigh_nw are the worse of A0 alone and all
       inputs high, and M5 is sized for that state. The sketch needs M5
       1.26 um.
     - The x_prehigh_pct rows of every cell and the Liberty leakage
       states. The fd_or8_x_prehigh_pct row already states the worse of
       both.
     - closed for the benches (section 9); M5's size waits under
       ``plan:spec:dfd_or8_rows``
   * - B4
     - The plan promises a stated ccd mirror margin, but no figure or row
       measures it. Just above the ratio that fails, the cell evaluates
       late. At ratio 3.15 tp is 1777 ps against 462 ps at ratio 4
       (run case4_ccd_mirror, 2026-12-20).
     - medium
     - A figure mirror_margin, M2's current over the keeper's with one
       input high and DYN at the inverter threshold. Its floor holds at
       every corner over mismatch samples.
     - A new ccd spec row on mirror_margin.
     - ``review:spec:ccd_or8_mirror_margin``
   * - B5
     - No corner has fast devices hot. At ff_100C_1v95 the eight fd_or8
       legs leak 509 nA, 6.9 times the plan's hottest corner, and the cell
       without its keeper flips in 10.6 ns (run case5_fd_hold_ff_100C_1v95,
       2026-12-20).
     - medium
     - ff_100C_1v95 joins the corners of the plan, section 6, and
       signoff/ivdo_corners.toml. That configuration must end in SIGNOFF
       PASS before a release.
     - The model-bin unit test, which already runs ff_100C_1v95, and
       signoff run of the corners configuration.
     - ``review:corners:ff_100C_1v95``


5. Findings of the plan's second round
======================================

After schematic feasibility runs of 2026-12-20, the plan's dfd cell gained
a NOR on KG and a conditional DYN keeper (the plan, section 3.2), and the
changed plan was reviewed again ("Design review of the architecture",
sections 12 to 16). The five findings of that round are entered below in
its order. Their failing cases and figures are quoted from that review and
from the plan, sections 3.2 and 8. The runs behind them were sketch runs
made outside the project. The project ran none of these cases, and no
run of section 6 belongs to them. Every fix is now part of the plan, but
no row is covered yet. Each is covered only once its part is built, and
its pending rows hold it open until then.

Grades follow section 2. The plan's review grades finding 12 high, but it
is medium here. The cell's output stays right, and the static current
passes only because no figure reads the state it flows in.

The table below gives one row for each finding, in the columns of sections
3 and 4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 18

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending row
   * - C1
     - After a true evaluation KG is at 0 V and KGB at VREF (1.0 V). A DYN
       keeper of pfet_01v8_hvt 0.42/0.15 um then has 0.95 V of gate drive
       and conducts about 10 uA at ff_100C_1v95 from VPWR through DYN, a
       leg and M2. leak_eval_nw and leak_pre_nw judge idle states only,
       so every row passes.
     - medium
     - A figure leak_evaluated_nw, the static power with CLK high after an
       evaluation, the worse of A0 alone and all inputs high, read once X
       has settled. fd and dfd share its bound, which a microampere at ff
       fails. ccd's first stage conducts in that state by design and is
       counted by power_uw. The dfd circuit study chose a keeper drive
       with no static path (circuit study, section 2.4).
     - Spec rows fd_or8_leak_evaluated_nw and dfd_or8_leak_evaluated_nw,
       and the same rows of the 16-input cells.
     - ``plan:spec:dfd_or8_leak_evaluated_nw``
   * - C2
     - With MN's gate on VGND, the conditional keeper holds DYN high
       through the 1 ms hold and MP stays off. X settles where MP's
       off-current meets that of M5 and MN, at 2.7 % of VDD at tt, 0.05 %
       at ss and 0.02 % at ff_100C_1v95 in the review's probes of the X
       node alone. Only ff_n40C_1v95 reached 0.33 V. hold_x_pct passes
       and the keeper-cut fault survives. No fault cut the DYN keeper's
       gate, on which the hold now rests.
     - high
     - A dfd figure x_kick_ns, the time MN takes to bring X back below
       10 % of VDD after a stated charge lifts X in evaluation to a stated
       level under the trip point of the NOR on KG. The dfd keeper-cut
       fault must fail it. A new fault cuts the DYN keeper's gate node
       (KGB), in design form in dfd_or8 and dfd_or16 and in layout form
       in dfd_or8.
     - Spec row dfd_or8_x_kick_ns. Fault entries dfd_or8_keeper_cut_design
       and dfd_or16_keeper_cut_design (fail x_kick_ns),
       dfd_or8_dyn_keeper_cut_design and dfd_or16_dyn_keeper_cut_design (fail
       hold_x_pct) and dfd_or8_dyn_keeper_cut_layout (fails lvs).
     - ``plan:spec:dfd_or8_x_kick_ns``,
       ``plan:fault:dfd_or8_keeper_cut_design``,
       ``plan:fault:dfd_or16_keeper_cut_design``,
       ``plan:fault:dfd_or8_dyn_keeper_cut_design``,
       ``plan:fault:dfd_or16_dyn_keeper_cut_design``,
       ``plan:fault:dfd_or8_dyn_keeper_cut_layout``
   * - C3
     - A precharge that starts with X high reads X near 100 % of VDD at
       its first instant, because X falls only after tpre, and the
       x_prehigh_pct row below 10 % fails every cell. x_high_long_pct
       read from the rise of A0 starts at 0 V, and its row above 90 %
       fails every dfd and ccd cell.
     - high
     - x_prehigh_pct is read over the last 0.5 ns of precharge, and
       tpre_ps bounds the fall. x_high_long_pct is read from tp plus 1 ns
       after A0 rises.
     - Spec row fd_or8_x_prehigh_pct, which ivdo__fd_or8_1 must pass from
       either starting state of X once its bench is written (step 3), and
       the x_prehigh_pct and x_high_long_pct rows of dfd and ccd, which
       their cells must pass.
     - ``review:spec:dfd_or8_x_high_long_pct``,
       ``plan:spec:ccd_or8_x_high_long_pct``
   * - C4
     - Hold from CLK falling through X to each miss register is to be
       checked at ff, but CI writes Liberty at tt and ss only, so the
       check cannot run or falls back to tt. ff_100C_1v95 is also the
       wrong fast corner. The kit's dfxtp_1 CLK to Q is 166 ps at
       ff_n40C_1v95 and 172 ps at ff_100C_1v95, and the route probe's
       hold violations were 40 ps to 70 ps.
     - medium
     - The characteriser writes Liberty at ff_n40C_1v95 in CI, and
       signoff/ivdo.toml lists that corner beside tt and ss. The block's
       hold STA runs at tt, ss and ff_n40C_1v95.
     - The project's block STA, which fails on hold from CLK falling
       through X to each miss register at ff_n40C_1v95 with propagated
       clocks, and signoff's liberty check at that corner.
     - ``plan:corners:ff_n40C_1v95``,
       ``review:block:hold_x_to_miss``,
       ``ivdo:liberty``
   * - C5
     - 168 arc processes with 4 s of model loading each add 11
       core-minutes to characterisation. The benches are 18 to 20
       sessions rather than 12, with the kit references and the dfd
       reference form. 30 ccd mismatch samples of a 40 s session add about
       40 core-minutes, and 12 design-form fault replays at two corners
       are 24 sessions. The sum is about 140 core-minutes, 70 minutes on 2
       cores against the bound of 60.
     - high
     - One ngspice process for each cell and corner sweeps every arc (18
       model loads). mirror_margin has an operating-point bench of its
       own. Mismatch samples and the benches at the corners beyond tt and
       ss run under make corners, which gates a release and not each
       landing. The budget is 99 core-minutes, about 50 minutes on 2
       cores.
     - The stage times that .ci/run prints at each landing, recorded in
       "Ivdo CI stage costs". Only the stages of one cell are measured
       now.
     - ``review:ci:stage_budgets``,
       ``review:spec:ccd_or8_mirror_margin``,
       ``plan:bench:ccd_or8_mirror_margin``,
       ``plan:bench:dfd_or8_reference``,
       ``plan:corners:ivdo_corners``


6. Review runs
==============

The runs below made every simulated figure of sections 6, 8 and 10 on
2026-12-20. bench/review/run.tcl writes the deck of each run from a body in
bench/review and a corner of the corner table, and runs the decks three at
a time through the project's ngspice driver. Each ran in its own folder
under build/review with one thread. The wall time is that of the run
alone, from the start of its ngspice process to the end of its output. The
table below gives each run with its body and corner.

.. list-table::
   :header-rows: 1
   :widths: 30 28 6 14 14 8

   * - Run
     - Body (bench/review)
     - Case
     - Block
     - Corner
     - Wall time (s)
   * - case1_dfd_long_eval
     - case1_dfd_long_eval.spice
     - 1
     - dfd sketch
     - tt_025C_1v80
     - 12
   * - case3_dfd_prehigh
     - case3_dfd_prehigh.spice
     - 3
     - dfd sketch
     - ss_100C_1v60
     - 10
   * - case4_ccd_mirror
     - case4_ccd_mirror.spice
     - 4
     - ccd sketch
     - tt_025C_1v80
     - 14
   * - case5_fd_hold_tt_025C_1v80
     - case5_fd_hold.spice
     - 5
     - ivdo__fd_or8_1
     - tt_025C_1v80
     - 9
   * - case5_fd_hold_ff_n40C_1v95
     - case5_fd_hold.spice
     - 5
     - ivdo__fd_or8_1
     - ff_n40C_1v95
     - 8
   * - case5_fd_hold_ff_100C_1v95
     - case5_fd_hold.spice
     - 5
     - ivdo__fd_or8_1
     - ff_100C_1v95
     - 7
   * - case5_fd_hold_tt_110C_1v80
     - case5_fd_hold.spice
     - 5
     - ivdo__fd_or8_1
     - tt_110C_1v80
     - 9
   * - xcheck_case1_x_long_step
     - xcheck_case1_x_long_step.spice
     - 1
     - dfd sketch
     - tt_025C_1v80
     - 16
   * - xcheck_tp_fine_step
     - xcheck_tp_fine_step.spice
     - 1
     - dfd sketch
     - tt_025C_1v80
     - 12
   * - xcheck_case3_prehigh_tran
     - xcheck_case3_prehigh_tran.spice
     - 3
     - dfd sketch
     - ss_100C_1v60
     - 10
   * - xcheck_case4_mirror_dcsweep
     - xcheck_case4_mirror_dcsweep.spice
     - 4
     - ccd sketch
     - tt_025C_1v80
     - 110
   * - xcheck_case5_leak_tt_025C_1v80
     - xcheck_case5_leak.spice
     - 5
     - ivdo__fd_or8_1
     - tt_025C_1v80
     - 11
   * - xcheck_case5_leak_ff_100C_1v95
     - xcheck_case5_leak.spice
     - 5
     - ivdo__fd_or8_1
     - ff_100C_1v95
     - 11

The project's ngspice driver runs ngspice in its HSPICE compatibility mode
(ngbehavior hsa), as the kit's own start-up file and signoff's runs do. The
shell script of 2026-12-19 did not set it. Nine figures of
case1_dfd_long_eval in section 6.1 changed with it, and so did the text of
sections 4, 6.1, 8 and 10.4 that quotes them. The deck of 2026-12-19 gives
the new values with the mode and the old values without it. Every other
figure of sections 6, 8 and 10 is the same to its printed digits. The mode
also made xcheck_case4_mirror_dcsweep about five times slower. Its deck of
2026-12-19 took 19 s without the mode and 96 s with it, with the same
figures, in one run of each side by side.

The dfd sketch (bench/review/dfd_or8_sketch.spice) takes the sizes of the
plan, section 3.2, with legs 0.42 um, M2 1.0 um, M3 0.84 um, MP 2.0 um,
VREF 1.10 V and 5 fF. MPre, M1 and M4 are 0.42 um, the minimum, as in the
sizing of "A New Circuit Scheme for Wide Dynamic Circuits", section 4. MN
and M5 are stated per run. The ccd sketch sizes are stated in
bench/review/ccd_or8_sketch.spice. Every sketch length is 0.15 um except
the ccd keeper's 0.30 um.

6.1 Case 1, dfd long evaluation
-------------------------------

The table below is from the run case1_dfd_long_eval (2026-12-20) at
tt_025C_1v80. Times count from A0 at 50 %. X is in percent of VDD. The hold
column is X with MP fully on and MN gated by VREF, which the plan asks MN
to keep under 10 %.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 10 10

   * - MN (um)
     - Hold (%)
     - tp (ps)
     - X at 2 ns
     - X at 1 us
     - X at 10 us
     - X at 1 ms
   * - 0.42
     - 94.1
     - 370
     - 100.1
     - 90.9
     - 92.1
     - 93.4
   * - 1.00
     - 83.5
     - 420
     - 100.1
     - 62.7
     - 72.8
     - 80.8
   * - 2.00
     - 45.3
     - 893
     - 86.5
     - 10.1
     - 13.1
     - 29.0
   * - 4.00
     - 7.7
     - 19124
     - 8.3
     - 3.7
     - 4.5
     - 6.1

FOOT falls from 587 mV at 2 ns to 340 mV at 1 us, 259 mV at 10 us and
117 mV at 1 ms, with KG back at 1100 mV. The same run gives the NOR fix
below, with the same stimulus.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 10

   * - MN (um)
     - tp (ps)
     - X at 2 ns
     - X at 1 us
     - X at 10 us
     - X at 1 ms
   * - 0.42
     - 397
     - 100.1
     - 100.0
     - 100.0
     - 100.0
   * - 1.00
     - 520
     - 99.8
     - 100.0
     - 100.0
     - 100.0
   * - 2.00
     - 1219
     - 98.6
     - 100.0
     - 100.0
     - 100.0
   * - 4.00
     - 11503
     - 4.4
     - 100.0
     - 100.0
     - 100.0

The case held. The sag depends on MN. At the minimum MN, X dips to 90.9 %.
With MN 2 um it falls to 10.1 % within 1 us. With the 4 um that meets the
hold rule, X peaks at 8.3 % at 2 ns, falls to 3.7 % by 1 us and stays
under 10 %, and tp is 19 ns. The NOR was not run for hold or UNA.

6.2 Case 3, dfd precharge with inputs high
------------------------------------------

The table below is from the run case3_dfd_prehigh (2026-12-20) at
ss_100C_1v60 with CLK low and MN 0.42 um. Static power counts VPWR and
VREF.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 14 12 12 14

   * - M5 (um)
     - X, A0 (%)
     - VPWR, A0 (uA)
     - Power, A0 (nW)
     - X, all (%)
     - VPWR, all (uA)
     - Power, all (nW)
   * - 0.42
     - 20.8
     - 113.4
     - 181440
     - 45.4
     - 140.6
     - 224957
   * - 0.84
     - 8.5
     - 117.0
     - 187200
     - 13.2
     - 155.2
     - 248352
   * - 1.26
     - 5.4
     - 117.9
     - 188614
     - 8.0
     - 157.2
     - 251521

DYN sits at 281 mV with A0 alone and at 147 mV with all inputs high. KG
stays at VREF in both states, so MN helps M5. The case held.

6.3 Case 4, ccd mirror margin
-----------------------------

The table below is from the run case4_ccd_mirror (2026-12-20) at
tt_025C_1v80. The margin is M2's current over the keeper's at DC, with A0
high, DYN forced to the inverter threshold (815 mV) and the keeper's gate
at VGND. The keeper then carries 30.1 uA and SA sits at 840 mV. tp is A0 to
X over a 40 ns evaluation.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 16

   * - Ratio
     - M2 (uA)
     - Margin
     - tp (ps)
     - DYN at 40 ns (mV)
   * - 4.0
     - 36.9
     - 1.23
     - 462
     - 0
   * - 3.5
     - 31.0
     - 1.03
     - 624
     - 0
   * - 3.2
     - 27.5
     - 0.91
     - 1168
     - 0
   * - 3.15
     - 26.9
     - 0.89
     - 1777
     - 0
   * - 3.1
     - 26.3
     - 0.87
     - no switch
     - 969
   * - 3.0
     - 25.1
     - 0.84
     - no switch
     - 1044
   * - 2.0
     - 15.1
     - 0.50
     - no switch
     - 1409

Ratios 3 and 2 fail and ratio 4 evaluates. A ratio just above the failing
one evaluates late, at 2.5 to 3.8 times the delay of ratio 4. The boundary
lies at a DC margin near 0.88 rather than 1. The margin takes the keeper
fully on, while in the transient X starts to rise and weakens it. The case
held.

6.4 Case 5, fd_or8 hold with and without keeper
-----------------------------------------------

The table below is from the four case5_fd_hold runs (2026-12-20), each
named by its corner, on the committed ivdo__fd_or8_1 schematic. Every
input sits at 20 % of VDD through 1 ms of evaluation. The unkept cell is
the same schematic with the keeper's gate on VPWR. tt_110C_1v80 is run
beside the new corner for comparison.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 18 16

   * - Corner
     - Leg leakage (nA)
     - Highest X, kept (%)
     - Same after 10 ns (%)
     - Unkept X flips at
   * - tt_025C_1v80
     - 4.05
     - 0.14
     - 0.0003
     - 1.21 us
   * - ff_n40C_1v95
     - 3.22
     - 0.09
     - 0.0005
     - 2.02 us
   * - ff_100C_1v95
     - 509
     - 0.12
     - 0.0004
     - 10.6 ns
   * - tt_110C_1v80
     - 73.6
     - 0.15
     - 0.0009
     - 69 ns

The kept cell holds at every corner, and DYN ends 6 mV low at
ff_100C_1v95. The case held as a gap in the corners. The fast-hot corner
stresses the keeper most, but the committed fd_or8 passes there. dfd, ccd
and una_mv at that corner wait for their cells and bench.


7. Cases not entered
====================

Case 2 cannot be shown yet, so it is not in the table. The block captures
the domino results on the falling CLK edge that also starts precharge. X
falls tpre after the cell's own CLK edge, so each miss register is right
only while its clock arrives less than tpre minus its hold time after the
cell's. The plan bounds neither that skew nor that path. No block, Liberty
or CLK to X arc exists yet, so no run was made. The proposed check is the
project's STA failing on hold from CLK falling through X to each miss
register, with propagated clocks at tt, ss and ff. The fix adds delay between X
and the register until that check passes. The pending row
``review:block:hold_x_to_miss`` holds it until the block exists.


8. Further results of the review runs
=====================================

The runs showed four more points, listed below for decision. None is yet
a row of the table.

1. The dfd keeper cannot yet be sized. MN needs about 4 um to hold X under
   10 % against a fully driven MP, and the cell then takes 19 ns to
   evaluate (12 ns with the NOR), because FOOT peaks near 590 mV and M3
   pulls KG down slowly. At 0.42 um the cell evaluates in 370 ps, but X
   stays at 94 % against a fully driven MP (run case1_dfd_long_eval,
   2026-12-20). The dfd circuit study answered it: the DYN keeper holds
   DYN, so MP is never fully driven in a hold, and MN at 0.42 um passes
   x_kick_ns (circuit study, section 2.8).
2. The unkept fd_or8 flips after 1.21 us at tt_025C_1v80 and 2.02 us at
   ff_n40C_1v95 (runs case5_fd_hold_tt_025C_1v80 and
   case5_fd_hold_ff_n40C_1v95, 2026-12-20). The plan, section 7.2,
   quotes 2.8 us and 4.9 us from an earlier run whose deck is not in the
   tree. The study bench does not time the flip. Its hold_x_pct reads
   100 % of VDD at tt and ss for the keeper-cut fault in its design form
   (run R1 of the Ivdo datasheet, section 2.6).
3. The highest kept X over the whole evaluation is the CLK edge's
   feedthrough (0.14 % at tt in run case5_fd_hold_tt_025C_1v80,
   2026-12-20), far above the level after 10 ns. The study bench's
   hold_x_pct leaves the edge out and says why (datasheet, section 2.2).
4. With the minimum widths above, the dfd sketch gives the same precharge
   operating point as the plan, section 2.1 (DYN 0.28 V, X 21 %, 113 uA
   in run case3_dfd_prehigh, 2026-12-20). The ccd sketch fails at ratio
   3.1 and below, while the plan's sketch failed only at ratio 2. Ratio 4
   keeps a DC margin of only 1.23 here (run case4_ccd_mirror,
   2026-12-20).


9. Pending rows of the review
=============================

The rows below stand in signoff/pending. Each stays until its part is
built and the row passes. Where a row also holds a finding of section 5,
its reason names that finding's key. The rows that section 5 adds are
under ``plan:``, because their fixes are part of the plan, and its table
gives their keys.

.. list-table::
   :header-rows: 1
   :widths: 38 52

   * - Key
     - Reason
   * - ``review:spec:dfd_or8_x_high_long_pct``
     - X above 90 % of VDD over 1 ms of evaluation with one input high,
       read from tp plus 1 ns after A0 rises (C3), and the NOR keeper
       drive. Waits for ivdo__dfd_or8_1, step 5 of the plan.
   * - ``review:spec:ccd_or8_mirror_margin``
     - Floor on M2's current over the keeper's at every corner and over
       mismatch samples, read by an operating-point bench of its own. The
       samples run under make corners (C5). Waits for ivdo__ccd_or8_1,
       step 6 of the plan.
   * - ``review:corners:ff_100C_1v95``
     - The fast-hot corner, now in the plan, section 6, in
       signoff/ivdo_corners.toml, ending in SIGNOFF PASS before a release.
       Waits for that file.
   * - ``review:block:hold_x_to_miss``
     - STA hold from CLK falling through X to each miss register at tt, ss
       and ff_n40C_1v95 with propagated clocks (C4). Waits for the block,
       the CLK to X arc and Liberty at ff_n40C_1v95.
   * - ``review:ci:stage_budgets``
     - The block flow and the benches and fault replays of the dfd and ccd
       cells are not built, so those budgets in the plan, section 11 (99
       core-minutes in all), are not measured (C5). Characterisation, the
       models group, and fd_or8's benches and fault replays are.
   * - ``review:xcheck:case1_x_long``
     - The case 1 cross-check of X at 1 ms lies outside its tolerance
       (section 10).

The rows ``review:bench:prehigh_all_inputs``, ``review:bench:hold_x_edge``
and ``review:test:una_bracket`` were closed by the study bench of
ivdo__fd_or8_1 (datasheet, section 2). Its precharge figures are the
worst of A0 alone and all inputs from either starting state of X, the
definition of hold_x_pct says why the CLK edge is left out, and
tests/bench.test fails a UNA bracket of the wrong sign.


10. Cross-checks
================

A figure that signoff does not simulate again must be compared, at one
point, with a hand calculation or a second simulation. The table below
does this for each kind of figure of section 6. Each tolerance was set
before the second run and is tight enough to catch a factor of 2 or a
swapped edge or sense. The difference is the second value less the first.
The second runs were made on 2026-12-20 by bench/review/run.tcl through the
project's ngspice driver with one thread each.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 10 10 16 9 7

   * - Figure
     - First method and value
     - Second method and value
     - Difference
     - Tolerance
     - Run
     - Date
     - Within
   * - Case 5, leg leakage, ff_100C_1v95
     - Transient at 1 ms, 508.7 nA
     - .op with DYN held at VDD, 507.2 nA
     - -0.3 %
     - 5 %
     - xcheck_case5_leak_ff_100C_1v95
     - 2026-12-20
     - yes
   * - Case 5, leg leakage, tt_025C_1v80
     - Transient at 1 ms, 4.047 nA
     - .op with DYN held at VDD, 4.082 nA
     - +0.9 %
     - 5 %
     - xcheck_case5_leak_tt_025C_1v80
     - 2026-12-20
     - yes
   * - Case 5, unkept flip time, ff_100C_1v95
     - Transient, 10.64 ns
     - Hand calculation, 8.51 ns
     - 0.80 times
     - factor 1.4
     - xcheck_case5_leak_ff_100C_1v95
     - 2026-12-20
     - yes
   * - Case 5, unkept flip time, tt_025C_1v80
     - Transient, 1.205 us
     - Hand calculation, 1.008 us
     - 0.84 times
     - factor 1.4
     - xcheck_case5_leak_tt_025C_1v80
     - 2026-12-20
     - yes
   * - Case 3, X with all inputs high, M5 0.84 um
     - .op, 13.152 %
     - Settled transient, 13.152 %
     - under 0.001 points
     - 0.2 points of VDD
     - xcheck_case3_prehigh_tran
     - 2026-12-20
     - yes
   * - Case 3, VPWR current, same state
     - .op, 155.22 uA
     - Settled transient, 155.22 uA
     - under 0.01 %
     - 1 %
     - xcheck_case3_prehigh_tran
     - 2026-12-20
     - yes
   * - Case 3, static power, same state
     - .op, 248352 nW
     - Settled transient, 248352 nW
     - under 0.01 %
     - 1 %
     - xcheck_case3_prehigh_tran
     - 2026-12-20
     - yes
   * - Case 4, mirror margin, ratio 4
     - .op of separate devices, 1.2270
     - DC sweeps inside the cell, 1.2270
     - under 0.001 %
     - 2 %
     - xcheck_case4_mirror_dcsweep
     - 2026-12-20
     - yes
   * - Case 1, X at 1 ms, MN 2.00 um
     - Transient at 1 us maximum step, 29.0 %
     - Same cell alone at 0.1 us maximum step, 27.8 %
     - -1.2 points
     - 1 point of VDD
     - xcheck_case1_x_long_step
     - 2026-12-20
     - no
   * - Case 1, tp, MN 0.42 um
     - Transient at 1 us maximum step, 370.0 ps
     - Same cell alone at 1 ps maximum step, 362.5 ps
     - -2.0 %
     - 5 %
     - xcheck_tp_fine_step
     - 2026-12-20
     - yes

Nine of the ten cross-checks are within their tolerance. The X level of
case 1 after 1 ms is not, and section 10.4 gives its numbers.

10.1 Case 5, leakage and flip time
----------------------------------

The .op runs the committed ivdo__fd_or8_1 with CLK at VDD, every input at
20 % of VDD and DYN held at VDD by a source on the cell's own node. FOOT
then sits at 0.71 mV at ff_100C_1v95, through the footer as in the cell.
The transient figure is read at 1 ms, when the kept cell's DYN is 6 mV
below VDD.

The hand calculation takes t = C_DYN (VDD - V_switch) / I_leak for the
keeper-cut copy of the cell. C_DYN comes from .ac runs at 1 MHz with DYN
driven by a source at 11 levels from V_switch to VDD, averaged over that
swing by the trapezoidal rule. C_DYN times the swing is then the charge
that the leakage must remove. C_DYN is 2.6 to 2.7 fF near VDD and rises to
4.6 fF at ff_100C_1v95 and 6.0 fF at tt at V_switch, where the inverter
switches. V_switch is the DYN level at which X crosses half of VDD in a DC
sweep. I_leak is the net current that drains DYN, taken from .op at the
same 11 levels and averaged the same way. It falls from 507 nA at VDD to
240 nA at V_switch at ff_100C_1v95, and from 4.10 nA to 1.77 nA at tt.

::

   t = C_DYN (VDD - V_switch) / I_leak
     = 2.99 fF x (1.950 V - 0.895 V) / 370.5 nA = 8.51 ns    ff_100C_1v95
     = 2.92 fF x (1.800 V - 0.811 V) / 2.870 nA = 1008 ns    tt_025C_1v80

Both results are within the factor of 1.4. With the leg leakage at VDD as
I_leak (507.2 nA and 4.082 nA), the same formula gives 6.22 ns and 709 ns.
These are 1.7 times short of the transient, which is beyond that factor,
because the drain current falls to under half over the swing. Summing
C_DYN over I_leak level by level gives 9.17 ns and 1113 ns. The
transient's further 16 % and 8 % were not traced.

10.2 Case 3, precharge with inputs high
---------------------------------------

The transient starts with the inputs low and DYN precharged, raises all
eight inputs at 1 ns and runs for 1 us at ss_100C_1v60. The values are
means over the last 500 ns. The trapezoidal steps ring about the settled
state by 3.6 uA peak to peak on the VPWR current, so a single point at
1 us reads 155.9 uA and X 13.16 %.

10.3 Case 4, mirror margin
--------------------------

The second method reads M2 and the keeper inside the evaluating ratio-4
cell, with DYN swept by a source and X held at VGND. The currents are taken
at the threshold where the loaded cell's own transfer curve gives X equal
to DYN, 815.3 mV as in the run case4_ccd_mirror. SA inside the cell sits at
839.7 mV, the same as in the separate sense stage. The same deck reads
the ratio-4 transient at the moment DYN first falls through 815.3 mV. M2
then carries 34.6 uA and the keeper 29.2 uA, a ratio of 1.19, with X still
at 17 mV and SA at 834 mV. At ratio 4 the keeper is thus still almost
fully on when DYN crosses the threshold. The transient was not read at the
ratios near the boundary, where section 6.3 places the effect of X.

10.4 Case 1, X after a long evaluation
--------------------------------------

An .op of the end state is not the same physical state. DYN has no DC
pull-up in evaluation and is still falling at 1 ms (finding A10), so the
check reruns the MN 2.00 um cell alone at finer maximum steps. The table
below gives X in percent of VDD and FOOT at 1 ms.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 14

   * - Run
     - Maximum step
     - X at 1 us
     - X at 1 ms
     - FOOT at 1 ms (mV)
   * - case1_dfd_long_eval, eight cells
     - 1 us
     - 10.1
     - 29.0
     - 117
   * - xcheck_case1_x_long_step, one cell
     - 1 us
     - 10.4
     - 28.7
     - 119
   * - xcheck_case1_x_long_step, one cell
     - 0.1 us
     - 10.2
     - 27.8
     - 124
   * - xcheck_case1_x_long_step, one cell
     - 0.02 us
     - 10.2
     - 27.5
     - 126

The X level at 1 ms falls by 1.2 points at the 0.1 us step, which exceeds
the tolerance of 1 point, and by 1.5 points at 0.02 us. The MN 2.00 um
figure of 29.0 % in section 6.1 is therefore about 1.5 points high against
the finest run. FOOT and DYN at 1 ms, given as 117 mV in section 6.1 and
finding A10, read 126 mV in the finest run. The other MN widths and the
NOR cells were not run again. Finding B1 stands, as X stays far under 90 %
of VDD at every step, and the figures at 1 us agree within 0.4 points.

10.5 Case 1, tp
---------------

The delay of the MN 0.42 um cell was run again alone over 6 ns at a 1 ps
maximum step. .meas gives 362.5 ps, and the 50 % crossings interpolated
between the printed points give the same value. Only this tp was
checked. The tp figures of case 4 were run at a 10 ps maximum step and
were not checked again.


11. Review of the study bench
=============================

The study bench of ivdo__fd_or8_1 and the kit's OR8 tree (datasheet,
section 2) had a design review of its own before it landed, made apart
from the bench's design and from the issue's requirements and the plan,
sections 2.1, 3.1, 7 and 10, alone. Each finding was shown by a bench run
on a netlist altered for the purpose, or on the bench's own deck with
extra measures, and each is fixed. The findings and the tests that now
cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - tpre_ps was timed in evaluations whose input had fallen 0.25 ns
       before the clock, so no input was high at the edge. With A0 high
       through the edge the fall takes 204 ps at tt and 324 ps at ss, and
       with every input high 249 ps and 387 ps, against 171 ps and 278 ps
       printed. x_prehigh_pct relies on tpre_ps to bound the fall it
       leaves out.
     - medium
     - tpre_ps is timed where the clock falls with A0 alone high and with
       every input high, and is the slower of the two.
     - tests/bench.test, bench-tpre-one and bench-tpre-all
   * - D2
     - A 1 uA path from A0 to VGND added inside the cell left every static
       figure unchanged at ff_100C_1v95, because static power summed only
       VPWR and the clock supply.
     - high
     - Static power adds the power of each input's driver. Switching
       energy still leaves the input drivers out, as the plan, section
       7.1, asks.
     - tests/bench.test, bench-leak-path, with one path from VPWR and one
       from A0 (3900 nW with A0 high, 1950 nW with it low)
   * - D3
     - The supply check compared VPWR with the value the bench had just
       written into it, so it could not fail. Under signoff a header of
       ss_100C_1v60 with SIGNOFF_VDD of 1.8 V gave a full set of figures.
     - medium
     - The bench stops unless SIGNOFF_VDD equals the header's vdd and the
       corner's own VDD. VPWR and the clock supplies take the header's
       vdd, so the check in the run now compares two sources.
     - tests/bench.test, bench-supply-header, bench-supply-corner and
       bench-supply-none
   * - D4
     - A cell defined in two netlists was accepted. The bench took its
       ports from the last definition and ngspice simulated the first,
       with only a warning.
     - medium
     - A subcircuit defined twice stops the bench before ngspice starts,
       and a redefinition warning from ngspice fails the session.
     - tests/bench.test, bench-netlist-twice
   * - D5
     - At ss the kit tree's X falls 1.14 ns into the next cycle, after that
       cycle's energy window had begun 1 ns into precharge. power_uw read
       6.647 uW against 6.775 uW, 1.9 % low.
     - low
     - The windows start 1.8 ns into precharge, and each window's ends
       must find X within 1 % of a rail. The kit tree at ss now reads
       6.772 uW.
     - tests/bench.test, bench-settled-low, -high and the cases just past
       them; the check runs in every bench session

The review also tried the directions below and found them sound. The
keeper-cut design form reads 100 % of VDD in hold_x_pct at tt and ss. A
keeper lengthened to 1.0 um or 4.0 um still holds X under 2 uV at tt, ss
and ff_100C_1v95, so the 20 % hold shows whether the keeper is there, not
how strong it is, which is the plan's choice. The 1 ns left out of
hold_x_pct holds 9 mV to 18 mV of clock feedthrough on X, and 76 mV (4.2 %
of VDD) with 1 fF added from every input to X. Paths fed from VPWR are
read at 1795 nW to 1799 nW. UNA moves by 0 mV to 6 mV when the pulse is
timed from CLK at the cell rather than from the clock source. X starts
low in the precharge phases meant to start from X low. The kit tree's
delays agree with the kit's Liberty. The bench runs on the schematic.
A ``.subckt`` line continued on ``+`` lines was refused with an ngspice
error, though such a netlist is valid. The bench now joins the continued
lines (tests/bench.test, bench-subckt-continued).


12. Review of the dfd circuit study
===================================

The dfd circuit study (Ivdo circuit study, section 2) had a design review
of its own before it landed, made apart from the study and from the
issue's requirements, the study document, the dfd rows of the pending
list, the schematics, the variants and the dfd parts of the bench alone.
Its runs were made on the form of an earlier run S1, with MP a
pfet_01v8_hvt of 2.00 um, two keepers in series on X and VREF at 1.2 V.
The study was run again after its findings, and the final form was not
put to it again. Each finding was shown by a bench
run on an edited copy of the schematic, and each run is kept with its
folder name below. The findings, what was changed and what covers each
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 1.79 fF on DYN, the wiring of the drawn fd_or8, X reached
       only 5.0 % of VDD at ss_100C_1v60 and rose 27.6 ns after A0
       (cdyn_ss). At fs_025C_1v80, 1.0 fF held X at 5.6 % for 265 ns
       while VPWR delivered 9.5 uA (dyn10_fs, probe_fs). The keeper on X
       stays fully on until X rises, and with one leg through the diode
       footer it held DYN at 1.47 V, above the hvt MP's trip point, so
       the cell evaluated only by winning a race. 150 ps input edges at
       fs held X at 10.1 % for 153 ns with no added capacitance
       (ramp150_fs).
     - high
     - MP is a pfet_01v8 of 0.64 um and the keeper three pfet_01v8_hvt of
       0.42/0.30 in series, so that one leg holds DYN below MP's trip
       point with the keeper fully on. The study carries 1.79 fF on DYN in
       the forms whose names end in cdyn, at five corners. Slower input
       edges were not run on the chosen form.
     - runs S1 and S2 of the circuit study: lib_cdyn_v11, keep2_cdyn,
       mp_hvt_cdyn, mp_hvt_keep2_cdyn, drive_kgb_cdyn (sections 2.4 and
       2.5); ``review:study:dfd_slow_edges`` for the edges
   * - R2
     - At fs_025C_1v80 the form read 4.84 times fd's delay at VREF 1.0 V
       and 3.44 times at 1.1 V (lib_v10_fs, lib_v11_fs), so the rule of
       1.2 V sat less than 0.1 V above a failing value, and the tracking
       rule 0.6 VDD failed there (3.62 times, lib_v06vdd_fs). The study's
       VREF claims held only at its three corners.
     - high
     - The study runs fs_025C_1v80 and sf_025C_1v80 beside the plan's
       three corners, and the VREF rule is chosen on all five.
     - run S1, the VREF sweep at five corners (circuit study, section
       2.7)
   * - R3
     - The dfd rows of the pending list named the sizes and VREF of an
       earlier form, and quoted kick times, fault levels, a dyn_low_mv
       window and a static power that run S1 did not show.
     - medium
     - The rows were rewritten from run S1 of the chosen form.
     - signoff/pending, the dfd rows
   * - R4
     - The form read 610 mV of dyn_low_mv at fs_025C_1v80 (lib_fs), above
       the 580 mV edge, while the footer-tie fault read 617 mV at tt
       (cut_m2_tt), so no single window both holds the form and catches
       the fault. At fs the footer-tie fault never evaluated, and the
       bench stopped on the long run's own delay measure instead of
       printing a failing figure (cut_m2_fs).
     - medium
     - The long run no longer measures a delay of its own (R5), so a
       stuck evaluation prints its figures. In the chosen form the fault
       meets every limit and lies 41 mV to 132 mV above the form's
       dyn_low_mv at each corner, inside the form's span over the five
       corners, so no row catches it yet.
     - ``plan:spec:dfd_or8_dyn_low_window`` and
       ``plan:fault:dfd_or8_footer_tie_design``; tests/bench.test,
       bench-long-delay-garbled
   * - R5
     - In the stuck evaluation of R1, x_high_long_pct read 99.3 % because
       it started from the long run's own delay plus 1 ns, and
       leak_evaluated_nw read 0.0074 nW because it is averaged at the end
       of the 1 ms hold (dyn10_fs). tp_ps read 87.7 ns, the rise of X
       many cycles later.
     - medium
     - x_high_long_pct starts from the timing run's delay of A0 plus
       1 ns, so a late evaluation reads low. A stuck evaluation also fails
       x_high_pct and tp_ps, whose late reading is past its limit. No
       static read was added after the input edge.
     - tests/bench.test, bench-long-delay-garbled and bench-x-high-long;
       the bench's stuck operating point and its row
       dfd_or8_stuck_margin_pct for the static read (tests/bench.test,
       bench-stuck-keeper-strong)

The review also tried the directions below and found them sound. At
sf_025C_1v80 the form met every limit, with x_prehigh_pct 5.70 % (lib_sf).
At ff_n40C_1v95 hold, leakage and kick passed (lib_ffn40). MN cut at tt
read x_kick_ns 1.66 ns with X's peak at 27.3 % of VDD and KG unmoved
(cut_mn_tt). 1.34 fF on FOOT alone at ss gave 726 ps (cfoot_ss), the whole
fd_or8 wiring at tt 380 ps (wire_tt), 150 ps edges at ss 846 ps
(ramp150_ss) and 300 ps edges at tt 515 ps (ramp300_tt). The kick's
charge check then integrated the kick source's own current, so it showed
that the stated charge was driven, not that it stayed on X. It now takes
the charge that reached X from X's rise and the current of the devices
that drain it (datasheet, section 6.9).


13. Findings of the plan's third round
======================================

The plan's third round of review, on the drawn dfd cell and the block
moved ahead of the ccd cell, made five findings (17 to 21 in the plan's
review). Findings 17 to 19 are met by the drawn ivdo__dfd_or8_1 as listed
below; findings 20 and 21 belong to the tag-compare block and stay in
signoff/pending under its rows.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Finding
     - What was built
     - Covered by
   * - 17
     - VREF is a signal input in every view: char/cells.tcl holds it at
       1.1 V as a ``held`` pin, the Liberty writes ``pin (VREF)`` with
       direction input, a capacitance taken by a 100 mV step about 1.1 V
       and no timing group; the Verilog model has it as an input port; the
       LEF pin is USE SIGNAL on met2. signoff/ivdo.toml keeps
       ``bias = {VREF = "1.1"}``, and signoff's liberty check reads the
       pin as a signal input with no complaint.
     - tests/views.test, views-committed-liberty, views-committed-lef and
       views-committed-verilog on the committed files, with failing cases
       for a pg_pin, a voltage_map, an output, a missing capacitance, a
       timing group, USE POWER, met1, a missing port and garbled files;
       tests/char.test, char-held-capacitance and char-vref-capacitance,
       which compares VREF's capacitance with an AC run (within 5 %); tests/layout.test, layout-dfd-vref-pin; the
       liberty check of ``signoff run``
   * - 18
     - The dfd delay rows are per CI corner at three times fd_or8's
       extracted delay (dfd_or8_tp_ps_tt at 571 ps, dfd_or8_tp_ps_ss at
       936 ps). Each tp measure ends with its own evaluation, and an
       evaluation in which X never crosses prints the bound to the
       window's end as a failing figure.
     - signoff/ivdo.toml, the two rows; tests/bench.test,
       bench-window-rise-past, bench-window-far-side, bench-window-end-past
       and the other bench-window cases. The drawn cell itself fails both
       rows (datasheet, section 6.2), so the VREF-on-VPWR fault's catch
       by these rows waits for new sizes
       (``plan:study:dfd_or8_extracted_sizing``)
   * - 19
     - A UNA difference still negative at VDD prints as una_top_mv, with
       no una_mv, and the bench exits 0; a bracket not negative at 50 mV
       and a simulator failure stay errors.
     - tests/bench.test, bench-una-top-figure, bench-una-top-inside,
       bench-una-top-past, bench-una-high-past and bench-una-low-past. The
       drawn cell at ss_100C_1v60 is such a case: una_top_mv -191 mV, and
       the dfd_or8_una_mv row fails as a row (run X1 of the datasheet,
       section 6.6)


14. Review of the drawn dfd cell
================================

The drawn ivdo__dfd_or8_1 had a design review of its own before it
landed, made apart from the work, from the issue's requirements, a draft
of the datasheet's section 6, the dfd rows of signoff/ivdo.toml, the dfd
description of the characteriser and its energy definition. Each finding
was shown by a run on the extracted cell, kept under the folder named in
the table. The findings, what was changed and what covers each are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With each edge's energy taken less the settled state's static
       power over its whole window, the A0 pin point with CLK low read
       -447.5 fJ on the rise and +193.4 fJ on the fall at a 1.5 ns
       transition at tt, and the CLK falling arc with A0 high -382.1 fJ,
       because an input high with CLK low draws 235.8 uW that builds up
       only during the ramp (E1_energy). The earlier definition, static
       power before the edge, was wrong the other way.
     - high
     - Each edge now takes the static power before the ramp over the
       guard, the lesser of the two states' over the ramp and the settled
       state's after it. The dfd data inputs' energies are taken in
       evaluation, beside another input high, so that X stays high and no
       static path is on (``pin_side evaluated``), and signoff/ivdo.toml
       states the protocol (``legal``), so that no energy is judged in a
       state with an input high while CLK is low. The CLK arcs of the
       dfd still start or end in such a state; their energies are listed
       in the datasheet, section 6.4, with what they hold.
     - tests/char.test, char-energy-into-static, char-energy-out-of-static,
       char-energy-ramp-lesser, char-energy-window-short,
       char-energy-pin-edges, char-energy-arc-edges and
       char-pin-high-dfd; the Liberty figures of run C4
   * - D2
     - The dyn_low_mv window of the draft was grounded on schematic
       figures and a 15 % spread that signoff's notes give for delays, not
       node voltages. At ss the figure is read while X is at 33 % of VDD
       and DYN still falls by about 10 mV every 100 ps, 634 mV at the read
       and 528 mV at 5 ns (S1_dyn_low).
     - medium
     - Each window now holds the drawn cell's readings over its inputs and
       the VREF window of 1.0 V to 1.2 V, widened by the 30 mV of the
       figure's cross-check against M2's DC curve (plan section 7.5). The
       read point is unchanged: at ss it is mid-swing, which x_high_pct
       fails on its own row.
     - signoff/ivdo.toml, dfd_or8_dyn_low_mv_tt and _ss; run X4;
       ``review:bench:dfd_dyn_low_read`` for a read after X has crossed
       90 %
   * - D3
     - The layout-form footer-tie fault leaves M2's, M3's and M4's gates
       floating together, because the footer comb is one poly net with one
       contact to FOOT (F1_footer_tie). It is not the layout twin of the
       design-form fault, which opens M2's tie alone.
     - medium
     - Fixed in the step after the cell landed. The layout-form patch now
       ends the comb after M3's last finger, with a poly contact to FOOT
       there, and joins M2's gates on a poly bar under the strip that
       nothing contacts, so M2's gates float alone; M2's fingers move
       0.22 um east and the patched cell is 38 sites wide. The design
       form puts a poly contact into the VGND rail on that bar. The cell
       itself keeps its one comb.
     - the faults check: dfd_or8_footer_tie_layout fails lvs,
       dfd_or8_footer_tie_design fails dfd_or8_dyn_low_mv_tt (datasheet,
       sections 6.5 and 6.7)
   * - D4
     - x_high_long_pct took ngspice's minimum from the begin point of a
       run with a 1 us maximum step, whose first sample falls after that
       point: X at 89.8 % of VDD at the begin point read as 94.4 % (H1_long).
     - low
     - The figure is now the lesser of X at the begin point and the
       minimum.
     - tests/bench.test, bench-long-least-begin, bench-long-least-minimum
       and bench-long-least-garbled
   * - D5
     - kg_kick_pct was given in % of VREF, but the bench divides by KG
       before the kick; and the draft gave 278 uW for one input high with
       CLK low, which is the figure for all eight (235.8 uW for one).
     - low
     - The unit is now % of KG before the kick; the datasheet gives both
       static figures.
     - signoff/ivdo.toml, dfd_or8_kg_kick_pct; the datasheet, section 6

The review also noted, past its five findings, that VREF's met2 column
(x 3.98 um to 4.24 um) stood between the kit's met2 tracks at 3.91 um and
4.37 um and blocked both. The column is now centred on the track at
4.37 um (tests/layout.test, layout-dfd-vref-on-track). It found no settle
time of the characteriser that cuts a measurement short: at 16 grid
points each of the A0 arc at ss and ff and the CLK-rise arc at ss, X
reached 99 % of VDD before the deck's stop, the least margin 1.15 ns
(T1_settle).


15. Review of the faults, cross-checks and benches of the dfd cell
==================================================================

The design-form faults, the cross-checks of the dfd figures, the stuck
operating point, the input edge option, the reference form's bench and
the figure of merit had a design review of their own before they landed,
made apart from the work, from the issue's requirements and a summary of
the changed plan alone. Each finding was shown by a run kept under the
folder named in the table. The findings, what was changed and what covers
each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With MP's trip point at 100 nA per square of MP, the extracted
       cell with its three DYN keepers 2.75 times as wide passed the
       stuck row at tt (+1.38 % of VDD) while X reached only 19.4 % of
       VDD by the end of the evaluation and the delay sat at the window's
       bound; the row failed only at three times (keeper_sweep).
     - high
     - The trip current is now the current that takes X's own
       capacitance, read by an AC point in the same run, and the 5 fF
       load to half VDD in the 1.5 ns from the input's edge to the clock
       source's fall (8.4 uA at tt against 0.43 uA). At tt the drawn cell
       reads +12.3 %, twice-wide keepers +2.5 % with X at 98.0 %, and
       2.5 and 2.75 times -11.9 % and -18.0 %, where X misses its level.
       The drawn cell now misses the row at ss by 27.8 points and its
       schematic by 11.1.
     - tests/bench.test, bench-stuck-keeper-extracted and
       bench-stuck-keeper-strong; tests/xcheck.test, the capacitance case;
       datasheet, section 6.10, run G1
   * - G2
     - The stuck row was one row over tt and ss and pending for its ss
       reading, so a keeper too strong at tt would have stood under the
       same pending row, and no fault could name the row.
     - medium
     - The row is one per CI corner, dfd_or8_stuck_margin_pct_tt and
       _ss, and only the ss row is pending.
     - signoff/ivdo.toml; signoff/pending
   * - G3
     - M2's DC curve moves by about 32 mV for a factor of 2 in current,
       so the dyn_low_mv cross-check at 30 mV cannot tell the discharge
       current within a factor of 2 (xcheck_dynlow).
     - medium
     - Not changed in method: the check holds the figure, and the figure
       halved, doubled or read in precharge fails it. The limit of the
       method is stated at the test and in the datasheet, section 6.9.
     - tests/xcheck.test, the three wrong-figure cases of dyn_low_mv
   * - G4
     - kg_restore_pct read just before CLK rises (98.6 %) and at the
       bench's read point (95.1 %) both lay within the 10 % of the
       operating point's 100 %, so a read on the wrong side of the clock
       edge passed (xcheck_kg_edge).
     - low
     - The second method now takes the dip that CLKB's fall couples onto
       KG, 4.5 % against the bench's 4.9 %, within 25 % of the dip; the
       read before the edge and the dip doubled or halved fail.
     - tests/xcheck.test, xcheck-kg-restore and its three wrong-read
       cases
   * - G5
     - bench/fom.tcl took any missing una_mv of dfd_or8 for 'not
       defined' and exited 0, its una_top_mv reason could not appear
       since no row printed that figure, and a schematic figure passed
       (fom_missing).
     - low
     - The dfd_or8_una_top_mv stretch row prints the figure; fom is not
       defined only where it stands, a missing figure or one not taken on
       the layout's netlist is an error.
     - tests/fom.test, fom-no-una-ss, fom-una-both, fom-una-top-zero and
       the three schematic cases

The review also tried the directions below and found them sound. The
source that drives DYN in the trip sweep does drive the inner net, and a
wrong node name fails the run (stuck_trick). ngspice gives an nfet's
drain current as a positive magnitude in either orientation, so the
kick's charge check counts MN whichever way its drain was extracted
(id_sign); the 10 % check catches half the charge and a swapped sign.
x_kick_ns, x_kick_peak_pct and x_high_long_pct each catch a factor of 2
under their tolerances. Each design-form patch ties the cut gate to the
rail that turns its device off, changes the schematic writer, the
committed schematic, the layout and the LEF alike, and leaves the
reference form alone. The -edge option takes 250 ps and refuses 250.001,
0, -5, nan, abc, 0x10, ' 100' and 100ps.


16. Findings after landing
==========================

The findings below were filed against landed parts, after their own
reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - An input falling inside the evaluation lowered X in both Verilog
       models; the cells hold X until CLK falls.
     - medium
     - The models hold X until CLK falls.
     - tests/held.test
   * - H2
     - The datasheet named no corners, input high time or held X, and gave
       stale stuck margins and dfd_or8's pin-capacitance state wrongly.
     - low
     - Words added; margins from run G1.
     - datasheet, sections 1, 4 and 6
