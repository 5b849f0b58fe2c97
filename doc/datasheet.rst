================
Ivdo datasheet
================


1. ivdo__fd_or8_1
=================

ivdo__fd_or8_1 is a footed domino OR of eight inputs, with
X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7). While CLK is low the
dynamic node precharges and X is low. While CLK is high the cell evaluates,
and X rises once any input is high. Once X has risen, it stays high until
CLK falls. Inputs must be low while CLK is low and may rise at most once
while CLK is high. An input that rises must stay high until X has risen.
A PMOS keeper, whose gate is on X, holds the dynamic node high through
evaluation.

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
that is not a finite number, a subcircuit defined twice, a probed net
missing from the cell's netlist, or a supply that differs from the
corner's stops the bench with a non-zero exit, and signoff then counts
the run as failed. A delay whose X does not cross inside its window and
a UNA difference still negative at VDD are measured results, not
failures (sections 2.2 and 2.3): the bench prints them and ends with exit
0 when every simulation ran. Every energy window must begin and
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
       each the slowest input); each read inside its own evaluation, see
       below
   * - tclk_ps
     - ps
     - slowest of the inputs of CLK rising to X rising, that input high
       and the others low, each inside its own evaluation
   * - tpre_ps
     - ps
     - CLK falling to X falling after an evaluation, the slower of A0
       alone and every input high through the edge, so that it bounds the
       fall that x_prehigh_pct leaves out; read inside the precharge
       phase that follows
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
   * - una_top_mv
     - mV
     - in place of una_mv where the UNA difference is still negative at
       VDD: the difference at an amplitude of VDD (section 2.3)

Each delay is read inside a window of its own cycle, so that no delay is
ever read from a later cycle's edge. With a clock, X rising (tp_ps,
tclk_ps) is read up to CLK's 50 % fall at the cell, the end of that
evaluation, and X falling (tpre_ps) from CLK's fall to its next 50 % rise
at the cell. Without a clock (kit tree), X rising is read from 1.8 ns
into the cycle to the start of the input's fall, and X falling from
there to 1.8 ns into the next cycle. Where X crosses inside its window,
the delay is read from the same two crossings as before the windows.
Where X is not on the near side of 50 % at the edge, or does not cross
by the window's end, the delay is printed as the bound, the time from
its edge to the window's end, and values.txt marks that value "bound".
The bound is a lower bound of the real delay, so it fails any maximum
under it. For tp_ps it is 1.5 ns plus the buffer's fall delay, about
1.6 ns at tt_025C_1v80 and 1.7 ns at ss_100C_1v60 on the extracted
clkbuf_4, and for tclk_ps about 2 ns, above three times fd_or8's delay
at both corners.
x_high_pct is read while the clock source is high, which ends before CLK
falls at the cell and leaves that edge's feedthrough on X out.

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
They probe DYN and KG inside the cell as v(xdut.dyn) and v(xdut.kg). The
schematic names both, and the extracted netlist that signoff passes
names those the layout labels, so the bench checks that the cell's own
lines in the netlist hold both nets before it simulates. With ``-from
schematic`` the bench measures a cell's schematic in cells/, and
``-vref`` sets the VREF rule of such a form. Where char/cells.tcl
describes a dfd form too, its pins and bias stand, and they must agree
with the bench's own table on the clock, data and output pins and on
every bias pin both name; the bench's table adds VREF where the
description has no such bias pin, and the probes and the two added runs.
A form that probes DYN also has a stuck operating point, an ngspice run
of its own that prints dyn_stuck_pct, mp_trip_pct and stuck_margin_pct
(section 6.10). Under signoff, ``-from schematic`` adds the form's
schematic in cells/ to the netlist that signoff passes, which is how the
reference form runs as a bench (section 6.8). ``-edge`` sets the data
inputs' 20 % to 80 % time in ps, 50 ps unless given, in every run but
UNA's (section 6.11).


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
must be negative at 50 mV, or the bench prints its other figures and
stops with an error. Where it is still negative at VDD, X's average has
not reached the pulse's at any amplitude up to VDD: the bench prints
una_top_mv, the difference at VDD in mV, and no una_mv, so that a binding
una_mv row fails as missing. A difference of zero or more at VDD is
bisected. A search takes 13 transients, or 2 when it ends at the top.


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
     - charge drawn by the pin over one rise and one fall at 0.1225 ns, over VDD; Ai with CLK low (dfd_or8: CLK and another input high), CLK with every input low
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

The figures below come from run C4 (section 6.6), the ``make lib`` run
whose Liberty files are those committed in lib/. Delays and slews are read
at 0.1225 ns and 9.15 fF. Each edge's energy is the supply's over its
window less the static power before the input's ramp over the guard, the
lesser of the two states' over the ramp and the settled state's after
it. Against run C3, which took the static power before the edge over the
whole window, that moved only the CLK fall energy, by 0.6 % to 0.8 %.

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
     - 14.90, 33.69
     - 12.30, 26.70
     - 17.22, 38.92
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


6. ivdo__dfd_or8_1
==================

ivdo__dfd_or8_1 is the diode-footed domino OR of eight inputs, after
Asyaei, in the library form that the Ivdo circuit study settled
(section 2.2), with X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7).
While CLK is low DYN precharges, KG is restored to VREF and X is held
low. While CLK is high the cell evaluates: an input that rises pulls DYN
down through its leg and the diode-connected footer M2, FOOT rises, KG
falls, MN lets go of X and MP raises it. Once X has risen, it stays high
until CLK falls. Inputs must be low while CLK is low and may rise at most
once while CLK is high. An input that rises must stay high until X has
risen. An input high while CLK is low draws a static current through
MPRE, its leg and M2 (236 uW at tt with one input high, 278 uW with all
eight), by design; the input protocol excludes that state, and
signoff/ivdo.toml states it as
``legal = "CLK | !(A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)"``.

The cells are specified at the seven corners of the plan only
(tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80,
tt_110C_1v80, ff_100C_1v95). ivdo__dfd_or8_1 fails at ss_n40C_1v60,
where X stays low with an input held high. At fs_025C_1v80, with slow
input edges or heavy loads, it is several times slower than at
ss_100C_1v60, so the ss Liberty file does not bound its delay there.
Both findings come from runs outside the project's benches, which cover
neither -40 C at 1.6 V nor slow edges with heavy loads at fs.

The cell departs from the paper's circuit in the ways the circuit study
states with their costs (Ivdo circuit study, sections 2.2 to 2.7):

* KG comes from a NOR of FOOT and X supplied from VREF, and MKGR, gated
  by CLKB, restores KG to VREF in every precharge;
* DYN is kept by three pfet_01v8_hvt of 0.42/0.30 in series whose gates
  are on X;
* M2 and M3 are nfet_01v8_lvt, MP is a pfet_01v8 of 0.64 um;
* VREF is 1.1 V at every corner.

The cell is 17.02 um wide and 2.72 um tall (37 sites of unithd), an area
of 46.29 um2: 2.64 times fd_or8's 17.52 um2 and 2.18 times the 21.27 um2
of the kit's OR8 tree (two sky130_fd_sc_hd__or4_1 into a
sky130_fd_sc_hd__or2_1). The pins are listed below.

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
   * - VREF
     - input
     - reference of the KG NOR and of MKGR, held at 1.1 V; a signal pin in
       every view: Liberty ``pin`` with direction input and a capacitance
       and no timing arc, an input port of the Verilog model, and a LEF
       pin with USE SIGNAL on met2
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


6.1 Layout
----------

layout/dfd_or.tcl paints the cell from cells/sizes.tcl on the primitives
of layout/lib. Its devices, left to right, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Strip
     - Devices
   * - n, left
     - M5 in two fingers of 0.63 um on X, MN, the clock inverter's MCKN;
       its diffusion stands at 0.26 um, so that the NSDM band keeps the
       kit's top of 1.015 um at both side edges
   * - n, middle
     - M3X and MKGR, with VREF's n contact
   * - n, right
     - M3 in twelve fingers and M2 in four, all nfet_01v8_lvt of 0.50 um
       under one LVTN region; M1 and the eight legs. The strip stands at
       0.37 um, so that LVTN (0.18 um past the diffusion) lies half of
       its 0.38 um spacing above the bottom edge and any cell flipped
       below it stands a full spacing off
   * - p
     - MCKP over MCKN; M4X and M4 between VREF's p contact and KG, M4 on
       M3's first gate column, whose poly carries FOOT; MPRE and the
       three DYN keepers; MP, a pfet_01v8 under a hole in the HVTP band,
       0.18 um around its gate

Every p diffusion ends at or below 2.485 um, so that no poly end comes
within 0.21 um of a neighbour's across the top edge. The HVTP band is
lifted to 1.43 um over the LVTN region, 0.38 um above it.

KG, FOOT, X, DYN, CLK and the keepers' series nodes run on li1 rows
between the strips, with met1 only in short stubs: DYN's drain contacts
onto its li1 row, the KG p contact, and a hop of DYN over MP's drain.
CLKB is the exception. It reaches M5 at the left edge, MKGR, MCKP, MCKN
and M1 beside the legs, across li1 rows that carry X, KG, FOOT and CLK,
so it runs as one met1 wire low over the n strips, 0.23 um wide, from M5
to M1, lifted round VREF's via. VREF's pin is a met2 column of 0.26 um
over its n and p contacts, inside the outline, centred on the kit's met2
track at x = 4.37 um, so that it blocks that one track. Every li1 signal pin has
part of its shape clear of that column by a via1 landing and a met2
spacing, so the router can take it up beside VREF (tests/layout.test,
layout-dfd-vref-own-track). DYN, FOOT and KG are labelled on li1 and CLKB
on met1.

In run L1 (section 6.6) the cell passes drc, abutment, lvs, pex and lef
beside fd_or8. LVS compares the 39 devices of the
extraction, whose fingers of M3, M2 and M5 it merges, with the 24 of
cells/ivdo__dfd_or8_1.spice.


6.2 Figures
-----------

The study bench (section 2) measured the extracted cell at tt_025C_1v80
and ss_100C_1v60 with VREF at 1.1 V, the same stimulus and 5 fF load as
fd_or8, as the spec check of run L1 (section 6.6). Its figures are listed
below beside fd_or8's and the kit tree's of run B1, with the limits of
the cell's rows in signoff/ivdo.toml. The dfd figures past a limit are
the delay at both corners, and x_high_pct and UNA at ss.

.. list-table::
   :header-rows: 1
   :widths: 30 16 9 9 9 9 9 9

   * - Figure
     - Limit
     - dfd_or8, tt
     - dfd_or8, ss
     - fd_or8, tt
     - fd_or8, ss
     - kit OR8, tt
     - kit OR8, ss
   * - tp_ps, input rising to X rising (ps)
     - at most 571 (tt), 936 (ss)
     - 643.1
     - 1456
     - 190.4
     - 311.9
     - 205.5
     - 318.2
   * - tclk_ps (ps)
     - 
     - 243.5
     - 397.1
     - 193.3
     - 326.2
     - n/a
     - n/a
   * - tpre_ps (ps)
     - 
     - 148.5
     - 220.2
     - 249.3
     - 386.8
     - n/a
     - n/a
   * - cclk_ff (fF)
     - 
     - 3.44
     - 3.4
     - 1.84
     - 1.8
     - n/a
     - n/a
   * - eclk_fj (fJ)
     - 
     - 38.95
     - 31.07
     - 6.55
     - 5.08
     - n/a
     - n/a
   * - ecycle_fj (fJ)
     - 
     - 124.5
     - 95.50
     - 57.84
     - 46.86
     - n/a
     - n/a
   * - power_uw (uW)
     - 
     - 20.43
     - 15.81
     - 8.05
     - 6.49
     - 8.53
     - 6.77
   * - leak_eval_nw (nW); kit tree: every input low
     - at most 100
     - 0.205
     - 1.5
     - 3.1e-03
     - 0.0105
     - 8.7e-03
     - 0.0193
   * - leak_pre_nw (nW)
     - at most 100
     - 0.202
     - 1.5
     - 2.7e-03
     - 0.0103
     - n/a
     - n/a
   * - leak_evaluated_nw (nW); kit tree: A0 high
     - at most 100
     - 7.6e-03
     - 0.0279
     - 5.2e-03
     - 6.1e-03
     - 3.6e-03
     - 0.0275
   * - leak_prehigh_nw (nW), all inputs high
     - 
     - 278063
     - 146984
     - 2.9e-03
     - 0.0202
     - n/a
     - n/a
   * - x_prehigh_pct (% of VDD)
     - at most 10
     - 3.59
     - 4.47
     - 8.9e-05
     - 3.2e-04
     - n/a
     - n/a
   * - hold_x_pct (% of VDD)
     - at most 10
     - 1.2e-03
     - 5.1e-04
     - 1.2e-06
     - 4.1e-06
     - n/a
     - n/a
   * - x_high_pct (% of VDD)
     - at least 90
     - 99.75
     - 52.55
     - 100.0
     - 100.0
     - n/a
     - n/a
   * - x_high_long_pct (% of VDD)
     - at least 90
     - 99.92
     - 98.83
     - -
     - -
     - -
     - -
   * - dyn_low_mv (mV)
     - 520 to 585 (tt), 575 to 690 (ss)
     - 551.8
     - 634.7
     - -
     - -
     - -
     - -
   * - x_kick_ns (ns)
     - at most 0.5
     - 0.0733
     - 0
     - -
     - -
     - -
     - -
   * - x_kick_peak_pct (% of VDD)
     - 
     - 11.87
     - 9.93
     - -
     - -
     - -
     - -
   * - kg_restore_pct (% of VREF)
     - 
     - 95.11
     - 98.92
     - -
     - -
     - -
     - -
   * - kg_kick_pct (% of KG before the kick)
     - 
     - 94.00
     - 93.92
     - -
     - -
     - -
     - -
   * - una_mv (mV)
     - at least 600
     - 1486
     - none; -194 at VDD
     - 843.4
     - 851.1
     - 720.3
     - 733.8
   * - area (um2)
     -
     - 46.29
     - 46.29
     - 17.52
     - 17.52
     - 21.27
     - 21.27

At tt the drawn cell's X rises 643 ps after an input, 3.38 times fd_or8's
190 ps, against the bound of three times (571 ps). At ss it rises after
1456 ps, 4.67 times fd_or8's, and at the end of the evaluation X has
reached only 53 % of VDD, so x_high_pct fails too; X is high later, as
x_high_long_pct shows. At ss no UNA pulse up to VDD flips X within its
evaluation: the difference at VDD is -194 mV, so the bench prints
una_top_mv and no una_mv, and the una row fails as a row (design review
table, section 13, finding 19). That is the cell's slowness, not a
weakness to noise: a pulse of the stimulus's width does not take X across
half of VDD even at full swing. Every static, hold, precharge, kick and
swing figure holds at both corners. The clock energy of an idle cycle is
5.9 to 6.1 times fd_or8's, and the static power with CLK high and inputs
low 66 to 143 times fd_or8's, still more than 60 times under the bound.
With an input high while CLK is low, outside the protocol, the cell draws
236 uW at tt through one leg and 278 uW with all eight (leak_prehigh_nw).


6.3 What the extraction changed
-------------------------------

The circuit study measured the library form on its schematic, whose
devices carry no drain or source area and whose nets carry no wiring.
The same bench on the schematic (run X2) and on the extracted cell (run
L1) gives the figures below; the ratio is extracted over schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 8 12 12 8

   * - Figure
     - schematic, tt
     - extracted, tt
     - ratio
     - schematic, ss
     - extracted, ss
     - ratio
   * - tp_ps, input rising to X rising (ps)
     - 428.9
     - 643.1
     - 1.50
     - 816.1
     - 1456
     - 1.78
   * - tclk_ps (ps)
     - 176.2
     - 243.5
     - 1.38
     - 250.0
     - 397.1
     - 1.59
   * - tpre_ps (ps)
     - 72.31
     - 148.5
     - 2.05
     - 108.4
     - 220.2
     - 2.03
   * - cclk_ff (fF)
     - 2.04
     - 3.44
     - 1.68
     - 1.99
     - 3.4
     - 1.71
   * - eclk_fj (fJ)
     - 17.23
     - 38.95
     - 2.26
     - 13.35
     - 31.07
     - 2.33
   * - ecycle_fj (fJ)
     - 77.06
     - 124.5
     - 1.62
     - 68.02
     - 95.50
     - 1.40
   * - power_uw (uW)
     - 11.79
     - 20.43
     - 1.73
     - 10.17
     - 15.81
     - 1.55
   * - leak_eval_nw (nW); kit tree: every input low
     - 0.222
     - 0.205
     - 0.92
     - 1.67
     - 1.5
     - 0.90
   * - leak_pre_nw (nW)
     - 0.216
     - 0.202
     - 0.93
     - 1.66
     - 1.5
     - 0.90
   * - leak_evaluated_nw (nW); kit tree: A0 high
     - 8.2e-03
     - 7.6e-03
     - 0.92
     - 0.0101
     - 0.0279
     - 2.75
   * - leak_prehigh_nw (nW), all inputs high
     - 278460
     - 278063
     - 1.00
     - 147222
     - 146984
     - 1.00
   * - x_prehigh_pct (% of VDD)
     - 3.05
     - 3.59
     - 1.18
     - 3.53
     - 4.47
     - 1.26
   * - hold_x_pct (% of VDD)
     - 2.2e-04
     - 1.2e-03
     - 5.60
     - 6.8e-04
     - 5.1e-04
     - 0.76
   * - x_high_pct (% of VDD)
     - 99.97
     - 99.75
     - 1.00
     - 99.70
     - 52.55
     - 0.53
   * - x_high_long_pct (% of VDD)
     - 99.98
     - 99.92
     - 1.00
     - 99.98
     - 98.83
     - 0.99
   * - dyn_low_mv (mV)
     - 468.8
     - 551.8
     - 1.18
     - 415.4
     - 634.7
     - 1.53
   * - x_kick_ns (ns)
     - 0.0874
     - 0.0733
     - 0.84
     - 0.123
     - 0
     - 0.00
   * - x_kick_peak_pct (% of VDD)
     - 13.67
     - 11.87
     - 0.87
     - 16.19
     - 9.93
     - 0.61
   * - kg_restore_pct (% of VREF)
     - 93.11
     - 95.11
     - 1.02
     - 100.4
     - 98.92
     - 0.98
   * - kg_kick_pct (% of KG before the kick)
     - 100.1
     - 94.00
     - 0.94
     - 94.78
     - 93.92
     - 0.99
   * - una_mv (mV)
     - 1411
     - 1486
     - 1.05
     - 1338
     - none; -194 at VDD
     - -

The study allowed for wiring only on DYN (1.79 fF, fd_or8's DYN), and its
delay at ss was 2.62 times fd_or8's with 13 % of margin. The drawn cell's
nets carry the wiring capacitance and the drain and source areas below,
summed from the extracted netlist; fd_or8's are given where it has the
same net.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Net
     - Wiring (fF)
     - Drain and source area (um2)
     - Drain and source perimeter (um)
     - fd_or8: wiring, area, perimeter
   * - DYN
     - 2.64
     - 0.691
     - 7.49
     - 1.79 fF, 0.767, 8.03
   * - FOOT
     - 3.38
     - 1.016
     - 10.8
     - 1.34 fF, 0.748, 7.94
   * - KG
     - 2.51
     - 1.321
     - 13.5
     - n/a
   * - X
     - 2.78
     - 0.660
     - 6.06
     - 0.59 fF, 0.517, 4.16
   * - CLKB
     - 4.59
     - 0.391
     - 3.76
     - n/a

To see which part costs what, the bench ran at ss on two edited copies of
the extracted netlist (run X3): one with every wiring capacitor removed,
which keeps the junctions, and one with every drain and source area and
perimeter removed, which keeps the wiring. Each part alone takes the delay
from 816 ps to over the bound of 936 ps and fails x_high_pct, and the
wiring alone also leaves the UNA difference negative at VDD.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure at ss_100C_1v60
     - schematic
     - junctions only
     - wires only
     - extracted
   * - tp_ps (ps)
     - 816.1
     - 1193
     - 1349
     - 1456
   * - x_high_pct (% of VDD)
     - 99.70
     - 81.94
     - 60.33
     - 52.55
   * - dyn_low_mv (mV)
     - 415.4
     - 580.3
     - 622.2
     - 634.7
   * - tclk_ps (ps)
     - 250.0
     - 301.5
     - 341.8
     - 397.1
   * - cclk_ff (fF)
     - 1.99
     - 1.99
     - 3.4
     - 3.4
   * - una_mv (mV)
     - 1338
     - 1454
     - none; -149 at VDD
     - none; -194 at VDD

The cell is slow where the study's margin was thin: FOOT, KG and X each
carry 2.5 fF to 3.4 fF of wiring and about 1 um2 of junction, on a path
of four stages (DYN, FOOT, KG, X) whose middle stages swing from the
diode level and VREF, not from VDD. A slow input edge adds to it. With
CLK high and A0 rising over 2.5 ns (the grid's 1.5 ns transition) into
167.6 fF, X reaches 99 % of VDD 134 ns after the edge at ss, against
29 ns with a 58 ps edge (run P1). The keeper on X stays fully on until X
rises, and a slow edge leaves the leg and the keeper near balance for
longer (design review table, section 12, R1). X rose in every case
tried, each at a corner of the plan.

Meeting the delay rows on the drawn cell needs new sizes, a circuit step
with a review of its own (signoff/pending,
``plan:study:dfd_or8_extracted_sizing``).


6.4 Liberty figures
-------------------

The Liberty files give the cell the timing groups of fd_or8 (section 3):
a ``combinational`` rise arc from each of A0 to A7, a ``rising_edge`` and
a ``falling_edge`` arc from CLK, and ``clock : true`` on CLK. VREF is a
``pin`` with direction input and its capacitance, no timing group and no
function term; it is no pg_pin and has no voltage_map. The figures below
come from run C4, at 0.1225 ns and 9.15 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A0 to X rise delay (ps)
     - 796.2
     - 1753.6
     - 467.7
   * - CLK to X rise delay (ps)
     - 279.2
     - 394.5
     - 211.0
   * - CLK to X fall delay (ps)
     - 205.3
     - 285.3
     - 163.4
   * - X rise slew (ps)
     - 645.0
     - 1176.9
     - 409.7
   * - X fall slew (ps)
     - 66.5
     - 99.7
     - 51.2
   * - CLK capacitance (fF)
     - 3.334
     - 3.272
     - 3.380
   * - A0 capacitance (fF)
     - 0.841
     - 0.832
     - 0.845
   * - VREF capacitance at 1.1 V (fF)
     - 10.98
     - 11.43
     - 10.68
   * - internal energy of X from A0 rise (fJ)
     - 33.60
     - 36.06
     - 32.88
   * - internal energy of X from CLK rise, fall (fJ)
     - 69.89, 31.87
     - 52.77, 21.61
     - 89.14, 42.99
   * - A0's own energy, rise and fall, CLK and A1 high (fJ)
     - -0.44, 0.44
     - -0.34, 0.34
     - -0.53, 0.54
   * - leakage, CLK high, inputs low (pW)
     - 206.5
     - 1501.8
     - 44.4
   * - leakage, CLK low, inputs low (pW)
     - 202.2
     - 1497.0
     - 35.5
   * - leakage, CLK high, A0 high (pW)
     - 7.5
     - 27.9
     - 14.9

The A0 to X delay at this point is 3.0 times fd_or8's at tt and 4.3 times
at ss; the bench's tp_ps of section 6.2, at 5 fF and 50 ps edges, gives
3.4 and 4.7. VREF's capacitance is taken by a 100 mV step about 1.1 V in
precharge with every input low; the schematic gave 6.07 fF at tt by an AC
run (Ivdo circuit study, section 2.3), and the wiring and junctions of
the drawn cell add the rest.

The cell's protocol keeps inputs low while CLK is low, and signoff/ivdo.toml
states it as ``legal``. The Liberty follows it in three ways. The leakage
states are the three the cell can sit in; an input high with CLK low
(236 uW at tt) is none of them. A data input's own energy is taken in
evaluation, with CLK and another input high and X held high, where no
static path is on; the rise and fall there are -0.44 fJ and 0.44 fJ at
tt, the charge that A0's gate couples into DYN and back. The clock's own
energy is taken with every input low. The arcs from CLK to X are those of
fd_or8, for the same timing model, although the rising edge of CLK
launches X high only from a state outside the protocol: the table is that
of the slowest single input, picked at the middle point. At ff_n40C_1v95,
0.1225 ns and 167.6 fF, five inputs high are 8.5 % slower than one (run
P2), so that corner of the table reads low; signoff, under the protocol,
does not judge the arc, and the block's inputs rise after CLK.

In run L1, and again in run K5 of the Ivdo CI stage costs (section 2) on
the Liberty files committed in lib/, the logic, liberty and arcs checks
passed at all three corners for both cells. Under the protocol signoff did not simulate the data
inputs' energies and the CLK arcs' energies of the dfd cell, so
tests/char.test compares A0's rise and fall energy at tt with a deck of
its own (char-dfd-pin-energy, within 0.15 fJ), and the energy definition
with hand figures (the char-energy cases). Each vector of signoff's runs
lasts 150 ns for this cell (``step_ns``), because at ss the slowest grid
point takes X to 99 % of VDD 134 ns after the edge.


6.5 Rows and faults
-------------------

signoff/ivdo.toml gives the cell the rows below at tt_025C_1v80 and
ss_100C_1v60; their limits are those of the circuit study, section 1.1,
with fd_or8's where the two share a figure. The delay row is one per CI
corner, at three times fd_or8's extracted delay there, until t_eq is set
(design review table, section 13, finding 18). The X level and UNA rows
are one per CI corner with the same limit at both, because the cell
misses them at ss: signoff's faults check takes no row that fails without
the fault, and the VREF-on-VPWR fault shows at tt; and signoff writes no
figure of a row that a corner leaves without one, where fom needs UNA at
tt (section 6.9).

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Row
     - Limit
     - tt_025C_1v80
     - ss_100C_1v60
   * - dfd_or8_hold_x_pct
     - at most 10 % of VDD
     - passes
     - passes
   * - dfd_or8_x_prehigh_pct
     - at most 10 % of VDD
     - passes
     - passes
   * - dfd_or8_x_high_pct_tt, dfd_or8_x_high_pct_ss
     - at least 90 % of VDD
     - passes
     - fails, 52.6 %
   * - dfd_or8_x_high_long_pct
     - at least 90 % of VDD
     - passes
     - passes
   * - dfd_or8_una_mv_tt, dfd_or8_una_mv_ss
     - at least 600 mV
     - passes
     - fails, no UNA up to VDD
   * - dfd_or8_leak_eval_nw, _leak_pre_nw, _leak_evaluated_nw
     - at most 100 nW
     - pass
     - pass
   * - dfd_or8_x_kick_ns
     - at most 0.5 ns
     - passes
     - passes
   * - dfd_or8_tp_ps_tt, dfd_or8_tp_ps_ss
     - at most 571 ps at tt, 936 ps at ss
     - fails, 643 ps
     - fails, 1456 ps
   * - dfd_or8_dyn_low_mv_tt, dfd_or8_dyn_low_mv_ss
     - 520 mV to 585 mV at tt, 575 mV to 690 mV at ss
     - passes
     - passes
   * - dfd_or8_stuck_margin_pct_tt, dfd_or8_stuck_margin_pct_ss
     - at least 0 % of VDD
     - passes, 12.3 % (run G1)
     - fails, -27.8 % (run G1)

The five failing rows stand in signoff/pending under ivdo:spec, with
their figures, and ``plan:study:dfd_or8_extracted_sizing`` holds the
step that is to meet them. No limit was moved.

The swing row's windows hold the drawn cell's readings over its eight
inputs and the VREF window of 1.0 V to 1.2 V (550.8 mV to 553.1 mV at tt,
606.5 mV to 658.8 mV at ss, run X4), widened on each side by the 30 mV
of the figure's cross-check against M2's DC curve (plan section 7.5).
At ss the figure is read while X is still rising and DYN still falling
(design review table, section 14, D2), so the ss window holds that
reading and not the settled swing. Both windows catch the opened footer
tie (section 6.7).

The four faults of plan section 10 have a layout form and a design form,
each a [[fault]] entry with a patch in tests/faults/ that the faults check
applies to a copy. A layout form changes the layout alone and must fail
lvs. A design form changes the schematic writer, the committed schematic,
the layout generator and the LEF alike, so that drc, lvs and lef pass,
and must fail a row. Each layout form failed lvs and each design form
failed its row in run L2.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Fault
     - What the patch changes in layout/dfd_or.tcl
   * - dfd_or8_keeper_cut_layout
     - MN's poly pad on R1 is left out, so MN's gate floats off KG
   * - dfd_or8_dyn_keeper_cut_layout
     - the pad that takes the gate bar of MKEEP1 to MKEEP3 onto X is left
       out, so the three gates float
   * - dfd_or8_footer_tie_layout
     - the footer comb covers M3 alone and reaches FOOT by a poly contact
       after M3's last finger; M2's gates join on a poly bar under the
       strip that nothing contacts, so they float off their drain, and
       M2's fingers move 0.22 um east, which widens the cell to 38 sites
   * - dfd_or8_vref_on_vpwr_layout
     - the li1 strap of VREF's p contact runs up into the VPWR rail, so
       VREF, M4X's source and MKGR's source sit on VPWR

The design forms are listed below with the row each must fail and the
figure it gave there in run L2.

.. list-table::
   :header-rows: 1
   :widths: 24 40 18 18

   * - Fault
     - What the patch changes
     - Row
     - Figure
   * - dfd_or8_keeper_cut_design
     - MN's gate on VGND: its pad on R1 runs on li1 to the VGND contact
       east of MN, and KG's R1 row starts past the clock inverter
     - dfd_or8_x_kick_ns
     - 1.64 ns at tt
   * - dfd_or8_dyn_keeper_cut_design
     - MKEEP1 to MKEEP3's gates on VPWR: the keeper bar's pad rises on
       met1 into the rail, and X's R2 row hops over it on met2
     - dfd_or8_hold_x_pct
     - 100.3 % at tt
   * - dfd_or8_footer_tie_design
     - M2's gates on VGND: the comb as in the layout form, and M2's bar
       with a poly contact into the VGND rail; 38 sites
     - dfd_or8_dyn_low_mv_tt
     - 688.8 mV at tt
   * - dfd_or8_vref_on_vpwr_design
     - M4X's source and MKGR's drain on VPWR: VREF's p contact runs into
       the rail, and the VREF pin stands alone on the next met2 track
     - dfd_or8_x_high_pct_tt
     - 86.7 % at tt


6.6 Runs
--------

The figures of this section come from the runs below, all made on
2026-12-20 on the cell as it lands (37 sites, VREF on the met2 track at
4.37 um).

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - L1
     - ``signoff run signoff/ivdo.toml`` on 8 cores after ``make``: drc,
       abutment, lvs, pex, lef, original, rebuilt, logic, liberty, arcs
       and faults passed for both cells, spec failed only on the four
       dfd rows listed in signoff/pending, routed is open; the dfd
       figures of section 6.2 are those of build/signoff/ivdo/spec/values.csv
       and of the bench's log (una_mv, una_top_mv)
   * - X2
     - ``tclsh bench/study.tcl ivdo__dfd_or8_1 -corner C -from schematic``
       at tt_025C_1v80 and ss_100C_1v60, on cells/ivdo__dfd_or8_1.spice
   * - X3
     - the bench at ss_100C_1v60 with ``-netlist`` on two copies of
       build/extracted/ivdo__dfd_or8_1.spice, one without its wiring
       capacitors and one without its drain and source areas and
       perimeters
   * - X4
     - the bench on build/extracted with ``-vref 1.0`` and ``-vref 1.2``
       at tt_025C_1v80 and ss_100C_1v60: dyn_low_mv 550.8 mV and
       553.1 mV at tt, 606.5 mV and 658.8 mV at ss, beside 551.8 mV and
       634.7 mV at 1.1 V in run L1, each the highest over the eight
       inputs, which differ by under 1 mV at tt and by up to 14 mV at ss
       (values.txt of each run)
   * - P1
     - ngspice decks on build/extracted at ss_100C_1v60 with CLK high and
       A0 ramped from 0 V to VDD at 1.26 ns, 5 ps step, 400 ns: over
       58 ps into 167.6 fF, X crosses 99 % of VDD 29.1 ns after the ramp
       starts; over 2.5 ns into 167.6 fF, 134.1 ns; over 2.5 ns into
       39.2 fF, 36.4 ns
   * - P2
     - ngspice decks on build/extracted at ff_n40C_1v95 with 1, 5 and 8
       inputs high while CLK is low, CLK rising over 0.204 ns into
       167.6 fF: X crosses half of VDD 3.06 ns, 3.32 ns and 2.98 ns
       after CLK's midpoint
   * - C4
     - ``make lib`` on 8 cores for both cells at tt_025C_1v80,
       ss_100C_1v60 and ff_n40C_1v95, six ngspice sessions; the Liberty
       files of lib/
   * - L2
     - ``signoff run signoff/ivdo.toml`` on 8 cores after ``make`` with
       the design-form faults, the reference form's bench, the stuck
       operating point and the rows per CI corner in; its
       spec/values.csv gives the figures of sections 6.5, 6.8 and 6.9,
       and the faults check the caught rows of section 6.5
   * - F1
     - ``make layout`` and ``make extract`` on a copy of the project with
       each design-form patch applied, then ``tclsh bench/study.tcl
       ivdo__dfd_or8_1 -corner C -netlist EXTRACTED -netlist
       build/extracted/sky130_fd_sc_hd__clkbuf_4.spice`` at
       tt_025C_1v80 and ss_100C_1v60 (section 6.7)
   * - U1
     - ``tclsh tests/xcheck.test`` on 8 cores: one bench session of the
       extracted cell at tt and one session of second methods; the pairs
       of section 6.9 are build/test/xcheck/pairs.txt
   * - G1
     - the stuck operating point alone (``ivdo::study::stuck_op``) on
       build/extracted at tt_025C_1v80, ss_100C_1v60, fs_025C_1v80 and
       ff_n40C_1v95, on the two schematics at tt and ss, and on copies of
       build/extracted with the three keepers' widths 2, 2.5 and 2.75
       times as large at tt; the bench on those copies at tt for X's level
       and the delay (the twice-wide copy in this step, the others in the
       design review's runs, section 15)
   * - E1
     - the bench on build/extracted with ``-edge 150`` at fs_025C_1v80,
       tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, and with 50 ps at
       fs; doc/dfd_edges_E1.txt gives every figure and the commands
       (sections 6.10 and 6.11)


6.7 Design-form faults
----------------------

Each design-form fault was extracted from its own patched layout and put
through the bench at tt_025C_1v80 and ss_100C_1v60 (run F1). The table
below gives the rows that bear on the faults beside the cell's own
figures of run L2; a figure past its row's limit is marked with an
asterisk.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Form, corner
     - x_kick_ns
     - hold_x_pct
     - x_high_pct
     - x_high_long_pct
     - dyn_low_mv
     - tp_ps
   * - cell, tt
     - 0.073
     - 0.0012
     - 99.75
     - 99.92
     - 551.8
     - 643 *
   * - cell, ss
     - 0
     - 0.0005
     - 52.6 *
     - 98.83
     - 634.7
     - 1456 *
   * - MN's gate cut, tt
     - 1.64 *
     - 100.0 *
     - 99.84
     - 99.91
     - 553.3
     - 578 *
   * - MN's gate cut, ss
     - 1.63 *
     - 100.0 *
     - 84.9 *
     - 99.17
     - 568.7
     - 1018 *
   * - DYN keeper cut, tt
     - 0.106
     - 100.2 *
     - 81.4 *
     - 99.99
     - 489.1 *
     - 1309 *
   * - DYN keeper cut, ss
     - 0.064
     - 100.4 *
     - 31.0 *
     - 46.0 *
     - 443.1 *
     - 1695 *
   * - footer tie opened, tt
     - 0.073
     - 0.0012
     - 98.52
     - 99.31
     - 688.8 *
     - 674 *
   * - footer tie opened, ss
     - 0
     - 0.0005
     - 44.6 *
     - 95.90
     - 710.2 *
     - 1616 *
   * - VREF on VPWR, tt
     - 0
     - 0.00003
     - 86.7 *
     - 99.99
     - 600.8 *
     - 1170 *
   * - VREF on VPWR, ss
     - 0
     - 0.0003
     - 4.6 *
     - 45.3 *
     - 718.8 *
     - 1695 *

Every fault fails the row that plan section 10 names for it at a corner
where the cell itself passes that row: x_kick_ns for MN's gate, hold_x_pct
for the DYN keeper, dyn_low_mv for the footer tie and x_high_pct at tt for
VREF on VPWR. The delay rows cannot tell any fault apart while the cell
misses them.

The opened footer tie, which met every limit on the schematic (Ivdo
circuit study, section 2.8), is caught on the extracted cell by the swing
windows of section 6.5 at both corners, 104 mV above the tt window and
20 mV above the ss window. With M2 off, FOOT has no path to VGND in
evaluation, so DYN falls only as far as its charge shares with FOOT's,
and the extracted FOOT carries wiring and junctions that the schematic
did not. The windows were
set before the fault was measured and were not narrowed. A figure
referred to M2's DC curve was not needed to separate the fault; the
curve is the swing figure's cross-check (section 6.9).

MN's gate cut also fails hold_x_pct: with M5 off in evaluation and MN off,
nothing holds X low through the 1 ms hold. VREF on VPWR brings KG to
VPWR in precharge (kg_restore_pct reads 160 % of VREF at tt just after
CLK rises), so MN fights the
evaluation and X reaches 86.7 % of VDD at tt and 4.6 % at ss.


6.8 Reference form
------------------

The published form ivdo__dfd_or8_ref, VREF at 1.0 V, is a [[bench]] of
signoff/ivdo.toml on its schematic with stretch rows only, so that every
landing prints it beside the library form. Its figures of run L2 are
listed below with the library form's, extracted, at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - reference, tt
     - library, tt
     - reference, ss
     - library, ss
   * - tp_ps
     - 365.2
     - 643.1
     - 861.5
     - 1455.6
   * - hold_x_pct (limit 10)
     - 66.9
     - 0.0012
     - 96.3
     - 0.0005
   * - x_prehigh_pct (limit 10)
     - 55.8
     - 3.59
     - 69.3
     - 4.47
   * - x_high_pct (limit 90)
     - 100.0
     - 99.75
     - 99.7
     - 52.6
   * - x_high_long_pct (limit 90)
     - 94.6
     - 99.92
     - 94.5
     - 98.83
   * - dyn_low_mv
     - 619.5
     - 551.8
     - 621.5
     - 634.7
   * - x_kick_ns (limit 0.5)
     - 0.190
     - 0.073
     - 0.263
     - 0
   * - una_mv (floor 600)
     - 1555.2
     - 1486
     - none, -103.1 at VDD
     - none, -194 at VDD
   * - power_uw
     - 6.88
     - 20.43
     - 5.41
     - 15.81
   * - leak_evaluated_nw (limit 100)
     - 59471
     - 0.0076
     - 32049
     - 0.028

The reference form is faster and cheaper, and it fails hold_x_pct,
x_prehigh_pct and leak_evaluated_nw at both corners: DYN floats with no
keeper, and in evaluation after A0 rises the VREF inverter and MP draw a
static current of 59 uW at tt. The library form holds every one of those
rows and misses the delay rows, and x_high_pct and UNA at ss, which is the
cost of its departures (Ivdo circuit study, section 2.3) after extraction.


6.9 Cross-checks and figure of merit
------------------------------------

Each figure that signoff does not simulate again is compared at
tt_025C_1v80, at one point, with a second method (plan section 7.5), in
tests/xcheck.test, which shares one bench session on the extracted cell
among its cases (run U1). The pairs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 38 20

   * - Figure
     - Bench
     - Second
     - Second method
     - Tolerance
   * - dyn_low_mv
     - 551.8
     - 534.5
     - the leg in series with a copy of M2, a DC curve read at the
       discharge current, (C_DYN + C_FOOT) from the extracted netlist
       times DYN's mean slope over the 100 ps before the read
     - 30 mV
   * - x_kick_ns, at twice the stated charge
     - 0.261
     - 0.280
     - X as one node of its netlist capacitance, discharged by MN's DC
       curve at KG's level
     - 25 %
   * - x_kick_peak_pct
     - 11.87
     - 10.89
     - the same one-node model over the 0.1 ns pulse
     - 20 %
   * - x_high_long_pct
     - 99.92
     - 100.0
     - operating point with CLK and A0 high
     - 0.5 % of VDD
   * - kg_restore_pct
     - 95.11
     - 95.45
     - KG's level at an operating point in precharge, less the dip
       that CLKB's fall up to the read couples onto KG: CLKB's swing
       times the extracted CLKB-KG capacitance and MKGR's overlap
       (0.519 fF) over KG's capacitance from the netlist (8.20 fF)
     - 25 % of the dip
   * - X's capacitance in the stuck run (fF)
     - 8.96
     - 9.86
     - X's wiring, gates and junctions from the extracted netlist
     - 15 %

x_kick_ns is compared at twice the stated charge, because at the stated
charge X peaks at 11.9 % of VDD, just past the 10 % level, where the time
above it turns on a few millivolts. kg_restore_pct is read 0.17 ns after
CLK rises at the cell, where CLKB's fall has already pulled KG down by
4.9 % of VREF; its second method models that dip (4.5 %), so that a read
just before CLK rises (98.7 %, a dip of 1.3 %) fails the check, as do the
dip doubled and halved. The model leaves out CLK's own coupling, which
lifts KG by about 21 mV, and X's and FOOT's dips and KG's last 13 mV of
settling, which act the other way.

The dyn_low_mv check holds the figure to within 30 mV of the second
method: the figure halved or doubled, or DYN read in precharge at VDD,
fails it. It does not resolve the discharge current itself, since M2's
DC curve moves by about 32 mV for a factor of 2 in current (design review
table, section 15, G3).

The bench's kick now checks the charge that reached X rather than the
charge its source delivered: X's rise times X's capacitance, the latter
read in the same session as the imaginary part of X's admittance at
1 GHz, plus the charge that MN and M5 carried away, each less the same
quantity in a run without the kick, so that CLKB's edge coupling into X
is not counted. It must lie within 10 % of the stated 3 fF times VDD: it
reads 5.383 fC at tt (-0.3 %) and 4.806 fC at ss (+0.1 %). A test deck
with 20 kOhm from X to VGND loses 19.6 % of the charge and fails
(tests/bench.test).

The figure of merit of plan section 7.2 is bench/fom.tcl applied to the
figures of spec/values.csv, printed by ``make signoff`` after the signoff
run. fom is not defined at a corner where dfd_or8 printed una_top_mv in
place of una_mv, and any other missing figure, or a figure not taken on
the extracted netlist, stops the script. The table below gives it for
run L2.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - tt_025C_1v80
     - ss_100C_1v60
   * - UNA over fd_or8's
     - 1486.0 / 843.4
     - none: no pulse up to VDD flips X
   * - power over fd_or8's
     - 20.43 / 8.046
     - 15.81 / 6.489
   * - tp over fd_or8's
     - 643.1 / 190.4
     - 1455.6 / 311.9
   * - fom of dfd_or8
     - 0.0608
     - not defined

tests/fom.test computes the formula in its own code, apart from the
script, from the values.csv of a signoff run, and holds the script's
figure to it within 0.1 %.


6.10 Stuck operating point
--------------------------

With the DYN keeper fully on and one leg through the diode footer, DYN
must stay below MP's trip point, or X rises only by winning a race (design
review table, section 12, R1). The bench reads this in an ngspice run of
its own. An operating point with CLK and A0 high and X held at 0 V gives
DYN (dyn_stuck_pct). A second copy of the cell, inputs low and X held at
0 V, gives X's own capacitance by an AC point at 1 GHz with DYN at VDD,
and then a DC sweep of DYN gives the level at which MP drives into X the
current that takes that capacitance and the 5 fF load to half VDD in
1.5 ns, the time from the input's edge to the clock source's fall
(mp_trip_pct). The rows dfd_or8_stuck_margin_pct_tt and _ss bind the
difference, trip less DYN, to at least 0, one row per CI corner. The
figures below come from run G1.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Form, corner
     - dyn_stuck_pct
     - mp_trip_pct
     - stuck_margin_pct
     - X's capacitance (fF)
   * - drawn cell, tt_025C_1v80
     - 40.8
     - 53.1
     - 12.3
     - 8.96
   * - drawn cell, ss_100C_1v60
     - 77.1
     - 49.3
     - -27.8
     - 9.13
   * - drawn cell, fs_025C_1v80
     - 84.4
     - 59.0
     - -25.4
     - 9.31
   * - drawn cell, ff_n40C_1v95
     - 35.8
     - 57.2
     - 21.4
     - 8.77
   * - drawn cell, keepers twice as wide, tt
     - 48.8
     - 51.3
     - 2.5
     - 12.0
   * - drawn cell, keepers 2.5 times as wide, tt
     - 62.3
     - 50.4
     - -11.9
     - 13.6
   * - drawn cell, keepers 2.75 times as wide, tt
     - 68.1
     - 50.0
     - -18.0
     - 14.3
   * - library form, schematic, tt
     - 39.0
     - 55.4
     - 16.4
     - 5.54
   * - library form, schematic, ss
     - 63.4
     - 52.3
     - -11.1
     - 5.58
   * - reference form, schematic, tt
     - 7.4
     - 52.4
     - 45.0
     - 1.00
   * - reference form, schematic, ss
     - 2.0
     - 50.3
     - 48.3
     - 1.07

At tt the row's edge falls where the cell stops evaluating in time: with
its keepers twice as wide the drawn cell still takes X to 98.0 % of VDD
(tp 809 ps), and 2.5 times as wide X reaches 86.7 % and fails
dfd_or8_x_high_pct_tt; 2.75 times as wide X reaches 19.4 % and the delay
is the window's bound. An earlier trip point at 100 nA per square of MP
passed that last keeper at +1.4 % (design review table, section 15, G1).

The drawn cell fails the row at ss and at fs. Its schematic fails it at
ss as well (-11.1 %), though it evaluates there with tp 816 ps: X rises
because the keeper lets go as X rises, which is the race that R1 asked
the sizes not to rest on. On the extracted cell the stuck level rises
from 63.4 % to 77.1 % at ss. The extracted M2 is four fingers of 0.5 um,
whose model bin sinks less current than the schematic's one device of
2.00 um: a copy of the schematic with M2 split into those four fingers
gives the extracted DYN of 1.2335 V at ss. The same cause bears on the
delay and x_high_pct misses at ss, and ``plan:study:dfd_or8_extracted_sizing``
holds it. The reference form has no DYN keeper and holds KG at VREF in
this state, so its margin leaves MN out.

tests/bench.test holds DYN and the trip point to a second method, the
keeper chain against one leg and the footer and MP alone, each swept
apart from the cell at the bench's trip current (within 0.25 % of VDD),
and tests/xcheck.test holds X's capacitance to the netlist's (section
6.9). A copy of the schematic with the three keepers four times as wide
and a copy of the extracted cell with them 2.75 times as wide fail the
row.


6.11 Slow input edges
---------------------

``-edge`` sets the data inputs' 20 % to 80 % time of the bench; the clock
and the UNA pulses keep 50 ps. The drawn cell was run with 150 ps edges
at fs_025C_1v80 and the CI corners, and with 50 ps at fs (run E1, whose
table is doc/dfd_edges_E1.txt). The figures that move are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner, edge
     - tp_ps
     - x_high_pct
     - x_high_long_pct
     - dyn_low_mv
   * - fs_025C_1v80, 150 ps
     - 1207
     - 71.8
     - 99.98
     - 845
   * - fs_025C_1v80, 50 ps
     - 1059
     - 91.2
     - 99.99
     - 731
   * - tt_025C_1v80, 150 ps
     - 681
     - 99.66
     - 99.90
     - 559
   * - ss_100C_1v60, 150 ps
     - 1553
     - 46.9
     - 99.02
     - 650
   * - ff_n40C_1v95, 150 ps
     - 404
     - 99.98
     - 99.99
     - 546

X evaluated at each of these corners of the plan: none stuck, and
x_high_long_pct held above 99 %. At fs the slower edges leave X at
71.8 % of VDD at the end of the evaluation, under the 90 % floor, where
the stuck margin is -25.4 %; at ss the figure falls from 52.6 % to
46.9 %. The review row ``review:study:dfd_slow_edges`` stays open with
these figures until the cell is resized.
