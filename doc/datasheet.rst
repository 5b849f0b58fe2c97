================
Ivdo datasheet
================


1. Timing model
===============

ivdo__fd_or8_1 is a footed domino OR of eight inputs, with
X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7). While CLK is low the
dynamic node precharges and X is low. While CLK is high the cell evaluates,
and X rises once any input is high. An input may only rise during
evaluation.

The pins of the cell are listed below.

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


2. Characterisation
===================

The Liberty files in lib/ are written by char/run.tcl from the netlist
that ``signoff extract`` gives for each cell (build/extracted), with the
kit's combined device models at the corner's process, supply and
temperature. For each cell and corner one short ngspice run first compares
the side states of the CLK arcs, and one further run then sweeps every arc,
input pin and leakage state of the cell. The runs of all cells and corners
go in parallel, one thread each.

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
of the comparison are listed below, from the side-state runs of run C1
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


3. Figures
==========

The figures below come from run C1 of the Ivdo CI stage costs (section 1),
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
