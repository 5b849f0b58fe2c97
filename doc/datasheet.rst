================
Ivdo datasheet
================


1. ivdo__fd_or8_1
=================

ivdo__fd_or8_1 is a footed domino OR of eight inputs, with
X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7). While CLK is low the
dynamic node precharges and X is low. While CLK is high the cell evaluates,
and X rises once any input is high. Inputs must be low while CLK is low
and may rise at most once while CLK is high. A PMOS keeper, whose gate is
on X, holds the dynamic node high through evaluation.

The cell is 6.44 um wide and 2.72 um tall (14 sites of unithd), an area
of 17.52 um2. The kit's reference OR8, two sky130_fd_sc_hd__or4_1 feeding a
sky130_fd_sc_hd__or2_1, takes 21.27 um2 by the areas of the kit's tt
Liberty. The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Use
   * - A0 to A7
     - input
     - data, which may only rise while CLK is high
   * - CLK
     - input
     - clock sink, with ``clock : true`` in the Liberty file
   * - X
     - output
     - data, launched on both edges of CLK
   * - VPWR
     - inout
     - power supply
   * - VGND
     - inout
     - ground
   * - VPB
     - inout
     - n-well, body of the PMOS devices
   * - VNB
     - inout
     - p-well, body of the NMOS devices

The study bench (section 2) measured the cell and the kit's OR8 tree after
extraction, with the same stimulus and 5 fF load, in run B1 (section
2.6). Their figures are listed below with the limits of the cell's rows,
which do not apply to the kit tree. The kit tree has no clock, so the
clock figures do not apply to it either, and its delay is given for each
edge.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Figure
     - Limit
     - fd_or8, tt_025C_1v80
     - fd_or8, ss_100C_1v60
     - kit OR8, tt_025C_1v80
     - kit OR8, ss_100C_1v60
   * - tp_ps, input rising to X rising (ps)
     -
     - 190.4
     - 311.9
     - 205.5
     - 318.2
   * - input falling to X falling (ps)
     -
     - n/a
     - n/a
     - 789.8
     - 1393.0
   * - tclk_ps (ps)
     -
     - 193.3
     - 326.2
     - n/a
     - n/a
   * - tpre_ps (ps)
     -
     - 249.3
     - 386.8
     - n/a
     - n/a
   * - cclk_ff (fF)
     -
     - 1.845
     - 1.803
     - n/a
     - n/a
   * - eclk_fj (fJ)
     -
     - 6.55
     - 5.08
     - n/a
     - n/a
   * - ecycle_fj (fJ)
     -
     - 57.84
     - 46.86
     - n/a
     - n/a
   * - power_uw (uW)
     -
     - 8.046
     - 6.489
     - 8.526
     - 6.772
   * - leak_eval_nw (nW); kit tree: every input low
     - at most 100
     - 0.0031
     - 0.0105
     - 0.0087
     - 0.0193
   * - leak_pre_nw (nW)
     - at most 100
     - 0.0027
     - 0.0103
     - n/a
     - n/a
   * - leak_evaluated_nw (nW); kit tree: A0 high
     - at most 100
     - 0.0052
     - 0.0061
     - 0.0036
     - 0.0275
   * - leak_prehigh_nw (nW)
     -
     - 0.0029
     - 0.0202
     - n/a
     - n/a
   * - x_prehigh_pct (% of VDD)
     - at most 10
     - 8.9e-05
     - 3.2e-04
     - n/a
     - n/a
   * - hold_x_pct (% of VDD)
     - at most 10
     - 1.2e-06
     - 4.1e-06
     - n/a
     - n/a
   * - x_high_pct (% of VDD)
     - at least 90
     - 100.0
     - 100.0
     - n/a
     - n/a
   * - una_mv (mV)
     - at least 600
     - 843.4
     - 851.1
     - 720.3
     - 733.8
   * - area (um2)
     -
     - 17.52
     - 17.52
     - 21.27
     - 21.27

At tt the domino cell's X rises 7 % sooner after an input than the kit
tree's. Its X falls at the next precharge, at most 249 ps after CLK falls,
while the tree's X falls 790 ps after its slowest input, through the four
series PMOS of or4_1's first stage. At the same activity its mean power is
6 % below the tree's, and its UNA is 123 mV higher.


2. Study bench
==============

bench/study.tcl measures one cell or kit tree in one ngspice session on
the netlist that ``signoff extract`` writes, and prints every figure as
``name = value``. signoff runs it as the [[bench]] of ivdo__fd_or8_1 and of
the kit tree at tt_025C_1v80 and ss_100C_1v60, and judges the rows of
signoff/ivdo.toml. The other five corners of the plan run under
``make corners``. Outside signoff it runs on any netlist of the cell,
schematics included::

    tclsh bench/study.tcl ivdo__fd_or8_1 -corner tt_025C_1v80
    tclsh bench/study.tcl ivdo__fd_or8_1 -corner ss_100C_1v60 -netlist cells/ivdo__fd_or8_1.spice \
        -netlist build/extracted/sky130_fd_sc_hd__clkbuf_4.spice

Tcl drives ngspice in pipe mode, so the models load once and the four runs
below follow one another in the same session. Each run drives every pin
through a behavioural source that sums the waveforms of all four runs,
each times a selector that is non-zero only in its own run. A selector
also sets the run's amplitude: VDD for the clock and for the inputs of
the timing and static runs, 20 % of VDD in the hold run, and the pulse
amplitude in the UNA search.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Run
     - Maximum step
     - Contents
   * - timing
     - 5 ps
     - 39 cycles of 4 ns: 16 in which A0 rises in every second
       evaluation, one evaluation for each other input, one CLK-to-X
       cycle for each input, and four pairs of cycles whose inputs stay
       high through a falling clock edge and the precharge after it
   * - static
     - 1 us
     - eight states, each held for 1 ms
   * - hold
     - 1 us
     - 1 ms of evaluation with every input at 20 % of VDD
   * - UNA
     - 5 ps
     - one precharge and one evaluation for each pulse amplitude of the
       search

The session log and each input's and state's own value are kept in the
run folder (session/session.log and values.txt). A failed measure, an
ngspice error or warning of the kinds listed in sim/session.tcl, a value
that is not a finite number, a subcircuit defined twice, or a supply that
differs from the corner's stops the bench with a non-zero exit, and
signoff then counts the run as failed. Every energy window must begin and
end with X within 1 % of a rail. The windows start 1.8 ns into a
precharge phase, after the kit tree's slow fall at ss (X crosses 50 %
1.14 ns into the next cycle) and before the clock's next edge.


2.1 Stimulus
------------

The clock period is 4 ns with 50 % duty, and every cycle begins with
2 ns of precharge. Every edge of the clock source and of the inputs is a
straight ramp of 50 ps from 20 % to 80 %, centred on its time. The output
load is 5 fF. CLK is driven through a sky130_fd_sc_hd__clkbuf_4 on its
own supply VCLK. A second clkbuf_4 on VCLK0, driven by the same source and
loaded by nothing, stands beside it, and every clock figure is VCLK less
VCLK0. An ideal clock source would take back on the falling edge what it
gave on the rising edge. Input sources are ideal, and their switching
energy is not counted, though static power counts them (section 2.2).
The input edges lie as below, against the 50 % points of the
clock source.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Edge
     - Time
   * - input rise in evaluation
     - 0.5 ns after the clock rises
   * - input rise for a CLK-to-X delay
     - 0.1 ns before the clock rises
   * - input rise in a precharge with inputs high
     - 0.25 ns after the clock falls
   * - input fall
     - 0.25 ns before the clock falls, so that no input is high when CLK
       falls at the cell, except in the pairs of cycles that time tpre_ps
       and read the precharge with inputs high

Delays count between the 50 % points of the cell's own pins, CLK after
the buffer. The transients use Gear integration with a reltol of 1e-4,
and a gmin and an abstol of 1e-15. With ngspice's default gmin of 1e-12 S,
leak_eval_nw read 0.032 nW at tt_025C_1v80, ten times the 0.0031 nW of an
operating point at the lower gmin. The default abstol of 1 pA is of the
order of the cell's whole leakage current at tt (1.7 pA).


2.2 Figures
-----------

The bench prints the figures below. Where a figure is the worst over
inputs or states, values.txt holds each one.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Figure
     - Unit
     - Definition
   * - tp_ps
     - ps
     - slowest of A0 to A7 rising to X rising, CLK high and the other
       inputs low (kit tree: the slower of tp_rise_ps and tp_fall_ps,
       each the slowest input)
   * - tclk_ps
     - ps
     - slowest of the inputs of CLK rising to X rising, that input high
       and the others low
   * - tpre_ps
     - ps
     - CLK falling to X falling after an evaluation, the slower of A0
       alone and every input high through the edge, so that it bounds the
       fall that x_prehigh_pct leaves out
   * - cclk_ff
     - fF
     - charge from VCLK less VCLK0 from 0.5 ns before to 1 ns after the
       rising clock edge of an idle cycle, over VDD
   * - eclk_fj
     - fJ
     - energy from VCLK less VCLK0, VPWR and any bias supply over one
       idle cycle, from 1.8 ns into its precharge to 1.8 ns into the next
   * - ecycle_fj
     - fJ
     - the same over a cycle in which A0 rises and X switches
   * - power_uw
     - uW
     - mean power from the same supplies over the first 16 cycles, in
       which A0 rises in every second evaluation
   * - leak_eval_nw
     - nW
     - static power, CLK high, every input low
   * - leak_pre_nw
     - nW
     - static power, CLK low, every input low
   * - leak_evaluated_nw
     - nW
     - static power, CLK high after an evaluation, the worse of A0 alone
       and every input high
   * - leak_prehigh_nw
     - nW
     - static power, CLK low with inputs high, the worst of A0 alone and
       every input high, each from X high and from X low
   * - x_prehigh_pct
     - % of VDD
     - highest X over the last 0.5 ns of a precharge phase before the
       clock source leaves 0, the worst of the same four states
   * - hold_x_pct
     - % of VDD
     - highest X from 1 ns after the inputs reach 20 % of VDD to the end
       of 1 ms of evaluation
   * - x_high_pct
     - % of VDD
     - the least, over the eight evaluations with one input high, of the
       highest X while CLK is high
   * - una_mv
     - mV
     - unity noise average (section 2.3)

Static power is the sum over the supplies and the input drivers of
voltage times current, averaged over the last 5 % of a state held for
1 ms in the static run. The input drivers are counted so that a path fed
from an input pin is seen. Switching energy leaves them out, as the
stimulus is ideal.

Each state is reached from the one before by the clock and input edges
of a normal cycle, so a state after an evaluation is read after a real
evaluation. A floating foot node with a leg on creeps up for milliseconds,
which leaves leak_prehigh_nw 3 % above an operating point. The three
leakage rows share one bound of 100 nW. A static path of 1 uA at
ff_100C_1v95 draws 1950 nW, 20 times the bound, and the bench reads such a
path within 5 %, whether it is fed from VPWR or from an input pin
(tests/bench.test, case bench-leak-path). fd_or8's own worst static power
at that corner is 0.77 nW, 130 times under the bound (run B3).

hold_x_pct leaves out the CLK edge's feedthrough on X, 9 mV to 18 mV in
the review's runs (Ivdo design review table, section 11). The edge's kick
is a coupling of the clock, the same in every cycle, and the hold run's 1
us step does not resolve a peak of tens of picoseconds. A kick large
enough to flip X is still seen, because nothing in evaluation takes X back
low, so X stays high for the rest of the hold. The keeper-cut fault of
section 2.5 shows X at 100 % of VDD in this row.

The figures whose limit scales with VDD are printed as a share of the
corner's VDD, so that one row holds at every corner.

The diode-footed forms add a long evaluation run and a kick run, and
print dyn_low_mv, x_high_long_pct, x_kick_ns, x_kick_peak_pct,
kg_restore_pct and kg_kick_pct as well (Ivdo circuit study, section 1.2).
With ``-from schematic`` the bench measures a cell's schematic in cells/,
and ``-vref`` sets the VREF rule of such a form.


2.3 Unity noise average
-----------------------

UNA is the pulse amplitude at which the average of X over the evaluation
phase equals the average of the input pulse, as in "A New Circuit Scheme
for Wide Dynamic Circuits", equation (1). Identical pulses are put on every
input. Each is a trapezoid with 50 ps edges (20 % to 80 %) and a 1 ns flat
top, starting 100 ps after the clock source reaches VDD. Both averages are
taken between the clock source's 50 % rise and 50 % fall. The difference
(X less the pulse) is positive at 0 V from X's own offset, so the search
runs by bisection from 50 mV to VDD and ends within 1 mV. The difference
must be negative at 50 mV and positive at VDD, and any other bracket stops
the bench with an error. A search takes 13 transients.


2.4 Kit reference
-----------------

The kit's OR8 is written by the bench as two sky130_fd_sc_hd__or4_1 (A0 to
A3 and A4 to A7) into a sky130_fd_sc_hd__or2_1, on the kit cells'
netlists from ``signoff extract``. It runs the timing, static and UNA runs
with the same waveforms, without the clock. It prints tp_rise_ps and
tp_fall_ps, the slowest input's delay on each edge in the evaluations of
the timing run, with tp_ps the slower of the two, power_uw, leak_low_nw
with every input low, leak_high_nw with A0 high, and una_mv.


2.5 Rows, faults and cross-checks
---------------------------------

signoff/ivdo.toml holds the rows below for ivdo__fd_or8_1 at
tt_025C_1v80 and ss_100C_1v60. Each limit is stated there once with its
reason. Every other figure of both benches stands as a row with no limit,
so that signoff prints it.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Limit
     - Reason
   * - hold_x_pct
     - at most 10 %
     - plan, section 7.2
   * - x_prehigh_pct
     - at most 10 %
     - plan, section 7.2
   * - x_high_pct
     - at least 90 %
     - plan, section 7.2
   * - una_mv
     - at least 600 mV
     - 15 % below fd_or8's lowest UNA over the seven corners (708 mV at
       sf_025C_1v80, run B3), and above the 20 % hold level at every
       corner
   * - leak_eval_nw, leak_pre_nw, leak_evaluated_nw
     - at most 100 nW
     - fails a static path of 1 uA at ff_100C_1v95 (section 2.2)

The keeper-cut fault in its design form ties the keeper's gate to VPWR in
the schematic, its generator and the layout alike, so LVS passes, and it
must fail fd_or8_hold_x_pct. In run R1 (section 2.6) it did, with X at
100 % of VDD at both corners. Its layout form cuts the gate
in the layout alone and fails lvs.

Every figure kind that signoff does not simulate again is compared at one
point with a second method in tests/bench.test, at tt_025C_1v80, as below.
The differences are those of run B4.

.. list-table::
   :header-rows: 1
   :widths: 16 44 14 26

   * - Figure
     - Second method
     - Tolerance
     - Difference
   * - tp_ps
     - the Liberty table of the slowest Ai arc, at 50 ps and 5 fF
     - 5 %
     - 190.4 ps against 189.5 ps, 0.5 %
   * - cclk_ff
     - gate area on CLK times the oxide capacitance, plus overlap
     - 25 %
     - 1.845 fF against 1.972 fF, 6.4 %
   * - eclk_fj
     - cclk_ff times VDD squared (fd has no clock inverter)
     - 30 %
     - 6.55 fJ against 5.98 fJ, 9.5 %
   * - power_uw
     - the mean of eclk_fj and ecycle_fj over one period; each cycle's
       energy holds its own leakage
     - 10 %
     - 8.046 uW against 8.048 uW, 0.03 %
   * - leak_eval_nw, leak_pre_nw, leak_evaluated_nw (A0)
     - operating points of the same states at the same gmin
     - 5 %
     - under 0.01 % each
   * - una_mv
     - a sweep of the pulse amplitude in 10 mV steps, crossing by straight
       line
     - 10 mV
     - 843.4 mV against 845.6 mV

tests/bench.test also holds a case just past each limit of the bench's own
procedures, both orders of every worst-of pick, and a missing netlist, a
failed measure, ngspice ending, a garbled value and a wrong kit, each of
which must stop the bench.


2.6 Runs
--------

The figures of this section and of section 1 come from the runs below,
all made on 2026-12-20 with the bench as it landed.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - B1
     - ``signoff run signoff/ivdo.toml`` on 8 cores, whose spec check ran
       both benches at tt_025C_1v80 and ss_100C_1v60 on signoff's own
       extraction; the figures are those of build/signoff/ivdo/spec/values.csv
   * - B3
     - ``tclsh bench/study.tcl ivdo__fd_or8_1 -corner C`` at each of the
       seven corners of the plan, section 6, on build/extracted
   * - B4
     - ``tclsh bench/study.tcl ivdo__fd_or8_1 -corner tt_025C_1v80 -sweep
       0.01``, the run that tests/bench.test makes for its cross-checks,
       which adds the 10 mV UNA sweep (una_sweep_mv)
   * - R1
     - the faults check of ``signoff run signoff/ivdo.toml`` in run J2 of
       the Ivdo CI stage costs (section 1), which replays the keeper-cut
       fault in both forms

Run B3 gave the figures below for ivdo__fd_or8_1 at the seven corners.
x_prehigh_pct stayed under 0.0004 % of VDD and x_high_pct at 100 % at
every corner. The worst static power is the greatest of leak_eval_nw,
leak_pre_nw and leak_evaluated_nw.

.. list-table::
   :header-rows: 1
   :widths: 20 11 11 11 12 12 12 11

   * - Corner
     - tp_ps
     - tclk_ps
     - tpre_ps
     - power_uw
     - worst static power (nW)
     - hold_x_pct
     - una_mv
   * - tt_025C_1v80
     - 190.4
     - 193.3
     - 249.3
     - 8.046
     - 0.0052
     - 1.2e-06
     - 843.4
   * - ss_100C_1v60
     - 311.9
     - 326.2
     - 386.8
     - 6.489
     - 0.0105
     - 4.1e-06
     - 851.1
   * - ff_n40C_1v95
     - 136.5
     - 134.3
     - 178.7
     - 9.226
     - 0.0136
     - 4.7e-07
     - 831.6
   * - sf_025C_1v80
     - 185.4
     - 187.7
     - 273.5
     - 7.695
     - 0.0121
     - 1.4e-06
     - 708.4
   * - fs_025C_1v80
     - 207.5
     - 212.0
     - 230.4
     - 8.452
     - 0.0058
     - 9.8e-07
     - 981.8
   * - tt_110C_1v80
     - 194.3
     - 200.9
     - 243.1
     - 8.137
     - 0.1157
     - 4.5e-06
     - 804.9
   * - ff_100C_1v95
     - 147.4
     - 149.9
     - 180.8
     - 9.318
     - 0.7667
     - 2.4e-05
     - 766.7


3. Timing model
===============

The Liberty files model CLK as the clock of a register and X as its
launched data. Pin X has the three kinds of timing group below, and no
timing group runs from CLK to X as a combinational arc.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Related pin
     - ``timing_type``
     - ``timing_sense``
     - Tables
   * - each of A0 to A7
     - ``combinational``
     - ``positive_unate``
     - ``cell_rise`` and ``rise_transition``
   * - CLK
     - ``rising_edge``
     -
     - ``cell_rise`` and ``rise_transition``
   * - CLK
     - ``falling_edge``
     -
     - ``cell_fall`` and ``fall_transition``

The arcs from A0 to A7 hold rise tables only, because an input may only
rise during evaluation and X falls only when CLK falls. The rising edge of
CLK launches X high when an input is already high at the start of
evaluation. The falling edge of CLK launches X low at the start of
precharge. Static timing analysis therefore sees CLK as the clock pin of a
register, ends the clock network there, and times the flops that capture X
from both edges of CLK.

This form was chosen because a route probe with CLK as an ordinary input,
whose arc to X was combinational, went wrong in three ways. Clock tree
synthesis built a separate tree for the CLK pins, it typed every X as a
clock net, and hold violations were left at the flops that capture X.

tests/sta.test checks this in OpenSTA on a flop-cell-flop netlist, in which
a sky130_fd_sc_hd__dfxtp_1 drives A0, the other inputs are tied low, CLK is
on the clock port and a second dfxtp_1 captures X. The clock has a period
of 4 ns and is propagated. For the Liberty file of each corner
(tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95) the test requires that CLK
is among the register clock pins, that X is not on the clock network, and
that min and max paths run from each edge of CLK through X to the capturing
flop. It reads the clock network that OpenSTA builds, because the pin
property ``is_clock`` only reflects the Liberty ``clock`` attribute and
stays 0 on X even when the clock runs through the cell. A test case with a
combinational CLK arc must fail the same check with X on the clock
network. Every Liberty file must also be read by OpenSTA and by Yosys with
no warning or error.


4. Characterisation
===================

The Liberty files in lib/ are written by char/run.tcl from the netlist
that ``signoff extract`` gives for each cell (build/extracted), with the
kit's combined device models at the corner's process, supply and
temperature. Each cell and corner has one ngspice session, so the models
load once. The session first compares the side states of the CLK arcs, and
then sweeps every arc and input pin of the cell from a script it sources.
The leakage states follow at the prompt, because ngspice 45 ignores
``option gmin`` in a sourced script and the states then read ten times too
high. The sessions of all cells and corners run side by side, one thread
each.

Every table has the grid below. Its ends are those of the kit's _1 cells
in sky130_fd_sc_hd, with geometric steps between.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Points
   * - input transition (ns, 20 % to 80 %)
     - 0.01, 0.035, 0.1225, 0.4286, 1.5
   * - output load (pF)
     - 0.0005, 0.00214, 0.00915, 0.0392, 0.1676

Inputs are straight ramps from rail to rail, so a ramp lasts the grid
transition divided by 0.6. Delays are taken between the 50 % points, and
slews between 20 % and 80 % of VDD, as in the kit's Liberty. The states in
which each figure is taken are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - State
   * - Ai to X rise
     - CLK high for 1 ns after a precharge, the other inputs low
   * - CLK to X rise
     - the inputs of the slowest side state high through precharge
   * - CLK to X fall
     - the inputs of the slowest side state high through evaluation, X settled high
   * - pin capacitance
     - charge drawn by the pin over one rise and one fall at 0.1225 ns, over VDD; Ai with CLK low, CLK with every input low
   * - internal energy of X
     - energy from VPWR and VPB over the edge and the settling of X, less the load's C times VDD squared where X rises
   * - internal energy of an input
     - energy from VPWR and VPB over its rise and its fall with X held low
   * - leakage
     - operating point at a gmin of 1e-15 S, power from every source

The CLK arcs carry no ``when``, so their tables are those of the slowest
state that CLK can meet. Each single input high and all inputs high are
compared at 0.1225 ns and 9.15 fF, and the slowest is swept. One input
alone is slowest for the rise, because fewer legs discharge the dynamic
node. All inputs high are slowest for the fall, because the precharge
device then charges the foot node through every leg as well. The delays
of the comparison are listed below, from the side-state comparisons of run C3
(Ivdo CI stage costs, section 1).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Side state
     - tt_025C_1v80 (ps)
     - ss_100C_1v60 (ps)
     - ff_n40C_1v95 (ps)
   * - CLK rise, one input high
     - 266.7 to 266.8
     - 423.6
     - 193.1
   * - CLK rise, all inputs high
     - 231.5
     - 334.4
     - 179.6
   * - CLK fall, one input high
     - 271.2
     - 402.1
     - 202.7
   * - CLK fall, all inputs high
     - 316.5
     - 464.4
     - 237.7

The internal energy of X from an input is that of the evaluation the input
starts, so its ``internal_power`` group has ``when`` set to CLK high and
the other inputs low. Each input's own group has ``when`` set to the state
in which it was measured. The CLK pin's rise and fall energy with every
input low is small (below 0.1 fJ a cycle), because no node of the cell
moves. The clock's cost is then the charge of the CLK pin itself, which a
static timing or power tool counts from the pin capacitance as C times VDD
squared a cycle (5.7 fJ at tt_025C_1v80). The study bench measures the
clock's whole energy from its own buffer.


5. Liberty figures
==================

The figures below come from run C3 of the Ivdo CI stage costs (section 1),
the ``make lib`` run whose Liberty files equal those committed in lib/. Delays and slews are read at 0.1225 ns and 9.15 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A0 to X rise delay (ps)
     - 261.7
     - 403.4
     - 197.1
   * - CLK to X rise delay (ps)
     - 266.8
     - 423.6
     - 193.1
   * - CLK to X fall delay (ps)
     - 316.5
     - 464.4
     - 237.7
   * - X rise slew (ps)
     - 150.0
     - 215.0
     - 124.4
   * - X fall slew (ps)
     - 93.6
     - 152.8
     - 67.3
   * - CLK capacitance (fF)
     - 1.763
     - 1.716
     - 1.798
   * - A0 capacitance (fF)
     - 0.553
     - 0.557
     - 0.554
   * - internal energy of X from A0 rise (fJ)
     - 17.22
     - 13.76
     - 20.60
   * - internal energy of X from CLK rise, fall (fJ)
     - 14.90, 33.90
     - 12.30, 26.93
     - 17.22, 39.09
   * - leakage, CLK high, inputs low (pW)
     - 3.12
     - 10.47
     - 8.81
   * - leakage, CLK low, inputs low (pW)
     - 2.70
     - 10.27
     - 8.79
   * - leakage, CLK high, A0 high (pW)
     - 5.20
     - 6.10
     - 13.57
   * - leakage, CLK low, A0 high (pW)
     - 2.85
     - 20.02
     - 8.82

signoff's models group simulates the same netlist again at each corner.
In run C2 its logic, liberty and arcs checks passed at all three corners:
every delay and slew it tried within 5 % or 2 ps, and the pin
capacitances, the four leakage states and each pin's energy within its
factor of 1.35. tests/char.test compares the A0 to X delay at 0.07 ns and
20 fF, between grid points, with a second ngspice run (within 5 %), and
the CLK capacitance with the gate area on CLK (within 25 %).
