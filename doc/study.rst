=====================
Ivdo circuit study
=====================

A circuit study measures a topology on its schematic before the cell is
drawn, wherever the published circuit misses the limits of the study
benches on SKY130. It measures the published form beside the library's
own, states each departure with what it costs, and records every
alternative tried. The diode-footed OR8 of "A New Circuit Scheme for Wide
Dynamic Circuits" is the first such topology (section 2).


1. Method
=========

The study bench bench/study.tcl (datasheet, section 2) measures each form
of a cell on its schematic, with the kit's sky130_fd_sc_hd__clkbuf_4 from
``signoff extract`` as the clock driver, a 5 fF load, 50 ps edges and a
4 ns clock. bench/dfd_study.tcl writes one schematic a variant of
bench/dfd_variants.tcl, which is the size file cells/sizes.tcl with some
sizes changed and some device lines edited, and runs the bench on it at
tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95, with ivdo__fd_or8_1 on its
extracted netlist beside it. ff_100C_1v95 is where the legs and every
low-threshold device leak most. `make study` runs the whole set, eight
sessions at a time at most, and writes build/study/table.txt.

1.1 Limits
----------

The study holds every form to the limits below, at each of its three
corners. They are the limits of the plan, section 7.2, with the numbers
that the fd bench states. The delay limit is three times fd_or8's own
delay at the same corner, since the equal-delay target t_eq is set only
once all three OR8 cells are measured.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Figure
     - Limit
     - Reason
   * - tp_ps
     - 3 times fd's
     - fd_or8 reads 190.4 ps, 311.9 ps and 147.4 ps at tt, ss and
       ff_100C_1v95 in run S1
   * - hold_x_pct
     - below 10 %
     - every input at 20 % of VDD for 1 ms of evaluation
   * - x_prehigh_pct
     - below 10 %
     - precharge with inputs high, both starting states of X
   * - x_high_pct, x_high_long_pct
     - above 90 %
     - one input high; the second over 1 ms from tp plus 1 ns
   * - leak_eval_nw, leak_pre_nw, leak_evaluated_nw
     - below 100 nW
     - the bound of the fd rows, which a static path of 1 uA at
       ff_100C_1v95 fails 20 times over
   * - una_mv
     - above 600 mV
     - the floor of the fd rows
   * - x_kick_ns
     - below 0.5 ns
     - set by this study (section 2.8)

leak_prehigh_nw, the static power with inputs high in precharge, breaks
the input protocol and is stated, not bounded. dyn_low_mv gets its window
from this study (section 2.8).

1.2 Figures added for dfd
-------------------------

Four figures are printed for the dfd forms only. Each is read from an
internal node of the schematic (xdut.dyn, xdut.kg).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - dyn_low_mv
     - DYN just before the input falls, in each one-input evaluation of
       the timing run; the highest over the inputs
   * - x_high_long_pct
     - the lowest X from the run's own delay plus 1 ns after A0 rises,
       A0 then held high for 1 ms
   * - x_kick_ns
     - in the evaluation after one with A0 high, inputs low, a current
       pulse of 100 ps puts 3 fF times VDD on X; the time X spends above
       10 % of VDD, 0 when it never gets there, and up to the clock's
       fall (1.66 ns) when it stays there. The charge that reached X
       must be the stated one within 1 %, or the run fails.
   * - kg_restore_pct, kg_kick_pct
     - KG just before the kick over VREF, and KG's lowest level after the
       kick over its level before it. The second shows that the kick
       stayed below the trip point of the NOR that drives KG.

x_kick_peak_pct is the highest X in the kick run. The kick follows an
evaluation so that it meets KG as one precharge phase left it, which
section 2.3 shows to matter.


2. Diode-footed OR8
===================

The reference form is the circuit of section 2 of "A New Circuit Scheme
for Wide Dynamic Circuits", with the paper's device names. DYN is
precharged by MPre and discharged through the input legs into FOOT, which
the diode-connected M2 holds near one threshold above ground. A
VREF-supplied inverter (M4, M3) turns FOOT into KG, and KG drives MN, the
NMOS keeper of X. MP pulls X up from DYN, and M5 and M1 clear X and FOOT
in precharge from the local CLKB. The library form ivdo__dfd_or8_1 keeps
this circuit and departs from it in four places (section 2.3). Both are
schematics in cells/, written from cells/sizes.tcl. Every figure of this
section comes from run S1 (section 3) unless another run is named.

2.1 Reference form
------------------

The reference form has the paper's minimum widths (0.42 um, and 0.84 um
for M3 and the clock inverter's PMOS) and every length at 0.15 um. The
paper sizes MP for delay, and MP is a pfet_01v8_hvt of 2.00 um here, M2 an
nfet_01v8 of 1.00 um. The table below gives the figures that fail, at
three values of VREF, with tp over fd_or8's at the same corner. A figure
past its limit is marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Form
     - Corner
     - tp over fd's
     - hold_x_pct
     - x_prehigh_pct
     - x_high_long_pct
     - leak_eval_nw
     - leak_evaluated_nw
     - una_mv
   * - ref
     - tt
     - 1.92
     - 66.9 *
     - 55.9 *
     - 94.6
     - 4.6e-03
     - 59470 *
     - 1555
   * - ref
     - ss
     - 2.76
     - 96.3 *
     - 69.3 *
     - 94.5
     - 0.057
     - 32050 *
     - no root
   * - ref
     - ff
     - 0.972
     - 94.2 *
     - 34.8 *
     - 93.2
     - 48920 *
     - 111300 *
     - 1230
   * - ref_v08
     - tt
     - 2.03
     - 96.7 *
     - 55.9 *
     - 99.1
     - 4.6e-03
     - 13040 *
     - 1559
   * - ref_v08
     - ss
     - 2.88
     - 99.2 *
     - 69.3 *
     - 99.1
     - 0.056
     - 6778 *
     - no root
   * - ref_v08
     - ff
     - 0.975
     - 97.9 *
     - 49.3 *
     - 97.8
     - 31380 *
     - 42210 *
     - 1236
   * - ref_v12
     - tt
     - 1.92
     - 20.8 *
     - 27.9 *
     - 83.3 *
     - 4.7e-03
     - 121000 *
     - 1550
   * - ref_v12
     - ss
     - 2.88
     - 91.6 *
     - 36.1 *
     - 74.4 *
     - 0.059
     - 69150 *
     - no root
   * - ref_v12
     - ff
     - 0.973
     - 89.9 *
     - 25.6 *
     - 85.6 *
     - 50400 *
     - 184900 *
     - 1261

No VREF in the run brings the reference form within the limits. DYN has no
keeper, so with every input held at 20 % of VDD the legs drain it through
FOOT. FOOT stays too low to switch the VREF inverter, MP turns fully on,
and MN cannot hold X against it. X ends at 21 % to 99 % of VDD. After an
evaluation the diode current dies away, FOOT decays, the inverter raises
KG again, and MN fights a fully driven MP. That draws 6.8 uW to 185 uW in
leak_evaluated_nw, and at ff_100C_1v95 the drained idle state draws 31 uW
to 50 uW in leak_eval_nw. With inputs high in precharge, M5 at 0.42 um
loses to MP, and X reaches 26 % to 69 % of VDD. At VREF 1.2 V the raised
KG also pulls X down over a long evaluation, to 74 % to 86 % of VDD. At
ss_100C_1v60 the UNA search finds no root, since the average of X stays
below that of the input pulse up to VDD. Only the delay meets its limit,
at 0.97 to 2.89 times fd's.

2.2 Library form
----------------

The library form is listed below. The four departures from the paper
(section 2.3) are the NOR on KG, MKGR, the DYN keeper and the device
kinds and widths of M2, M3, M5 and MP. VREF is 1.2 V at every corner
(section 2.7).

.. list-table::
   :header-rows: 1
   :widths: 12 26 12 30 20

   * - Device
     - Model
     - W/L (um)
     - Drain, gate, source
     - Role
   * - MCKP, MCKN
     - pfet_01v8_hvt, nfet_01v8
     - 0.84, 0.42
     - CLKB, CLK, VPWR or VGND
     - clock inverter
   * - MPRE
     - pfet_01v8_hvt
     - 0.42/0.15
     - DYN, CLK, VPWR
     - precharge
   * - MKEEP1, MKEEP2
     - pfet_01v8_hvt
     - 0.42/0.30 each
     - in series from VPWR to DYN, both gates on X
     - DYN keeper (added)
   * - MLEG0 to MLEG7
     - nfet_01v8
     - 0.42/0.15
     - DYN, Ai, FOOT
     - evaluation legs
   * - M2
     - nfet_01v8_lvt
     - 2.00/0.15
     - FOOT, FOOT, VGND
     - diode footer
   * - M1
     - nfet_01v8
     - 0.42/0.15
     - FOOT, CLKB, VGND
     - clears FOOT in precharge
   * - M4X, M4
     - pfet_01v8_hvt
     - 0.84/0.15 each
     - in series from VREF to KG, gates X and FOOT
     - NOR pull-up (M4X added)
   * - M3
     - nfet_01v8_lvt
     - 6.00/0.15
     - KG, FOOT, VGND
     - NOR pull-down on FOOT
   * - M3X
     - nfet_01v8
     - 0.42/0.15
     - KG, X, VGND
     - NOR pull-down on X (added)
   * - MKGR
     - nfet_01v8
     - 0.42/0.15
     - VREF, CLKB, KG
     - restores KG in precharge (added)
   * - MP
     - pfet_01v8_hvt
     - 2.00/0.15
     - X, DYN, VPWR
     - output driver
   * - MN
     - nfet_01v8
     - 0.42/0.15
     - X, KG, VGND
     - NMOS keeper of X
   * - M5
     - nfet_01v8
     - 1.26/0.15
     - X, CLKB, VGND
     - clears X in precharge

The cell has 23 devices, against 18 in the reference form and 13 in
ivdo__fd_or8_1. Its figures at the three corners are listed below beside
fd_or8's on its extracted netlist. Every limit of section 1.1 holds at
every corner.

.. list-table::
   :header-rows: 1

   * - Form
     - Corner
     - tp_ps
     - tp over fd's
     - hold_x_pct
     - x_prehigh_pct
     - x_high_pct
     - x_high_long_pct
     - dyn_low_mv
     - leak_eval_nw
     - leak_pre_nw
     - leak_evaluated_nw
     - eclk_fj
     - x_kick_ns
     - una_mv
   * - fd
     - tt
     - 190
     - -
     - 1.2e-06
     - 8.9e-05
     - 100
     - -
     - -
     - 3.1e-03
     - 2.7e-03
     - 5.2e-03
     - 6.55
     - -
     - 843
   * - fd
     - ss
     - 312
     - -
     - 4.1e-06
     - 3.2e-04
     - 100
     - -
     - -
     - 0.010
     - 0.010
     - 6.1e-03
     - 5.08
     - -
     - 851
   * - fd
     - ff
     - 147
     - -
     - 2.4e-05
     - 8.8e-05
     - 100
     - -
     - -
     - 0.767
     - 0.382
     - 0.293
     - 6.51
     - -
     - 767
   * - lib
     - tt
     - 302
     - 1.59
     - 1.2e-06
     - 6.60
     - 100
     - 100.0
     - 508
     - 0.037
     - 0.030
     - 8.2e-03
     - 17.2
     - 0.047
     - 1495
   * - lib
     - ss
     - 763
     - 2.44
     - 5.3e-04
     - 7.13
     - 100.0
     - 100.0
     - 510
     - 0.314
     - 0.302
     - 0.010
     - 13.3
     - 0.090
     - 1427
   * - lib
     - ff
     - 137
     - 0.931
     - 4.8e-04
     - 7.21
     - 100
     - 100.0
     - 398
     - 8.97
     - 6.10
     - 0.739
     - 19.9
     - 0
     - 1263

The delay is 1.59, 2.45 and 0.93 times fd's, and the worst static power is
9.0 nW at ff_100C_1v95, 11 times under the bound. The clock energy is 2.6
to 3.1 times fd's, because CLKB drives M1, M5 and MKGR on top of the
precharge device. DYN falls to 398 mV to 510 mV at the end of an
evaluation, the reduced swing that the paper aims at. UNA is 1263 mV to
1495 mV, against fd's 767 mV to 851 mV. The stack of the diode footer
and the legs, together with the keeper, rejects noise pulses of 1 ns up to
these amplitudes. MKGR brings KG back to VREF in every precharge, so each
of the eight inputs has the same delay to within 1 ps at each corner (the
per-input values of run S1).

Static power with inputs high in precharge breaks the input protocol. It
is 470 uW at tt_025C_1v80, 245 uW at ss_100C_1v60 and 655 uW at
ff_100C_1v95, mostly MP and MPRE against M5 and the legs, and it is
stated rather than bounded. The plan's sketch drew 60 uA to 340 uA here.

2.3 Departures and their cost
-----------------------------

Each departure is measured by taking it out of the library form again. The
table below gives the library form, the NOR replaced by the paper's
inverter (M4X's gate on VGND, M3X's on VGND), the DYN keeper cut (both
gates on VPWR), and MKGR left out at three values of VREF and with the MP
of an earlier sizing.

.. list-table::
   :header-rows: 1

   * - Form
     - Corner
     - tp over fd's
     - hold_x_pct
     - x_high_pct
     - x_high_long_pct
     - leak_evaluated_nw
     - x_kick_ns
     - kg_restore_pct
     - eclk_fj
   * - lib
     - tt
     - 1.59
     - 1.2e-06
     - 100
     - 100.0
     - 8.2e-03
     - 0.047
     - 94.5
     - 17.2
   * - lib
     - ss
     - 2.44
     - 5.3e-04
     - 100.0
     - 100.0
     - 0.010
     - 0.090
     - 100
     - 13.3
   * - lib
     - ff
     - 0.931
     - 4.8e-04
     - 100
     - 100.0
     - 0.739
     - 0
     - 96.7
     - 19.9
   * - no_nor
     - tt
     - 1.48
     - 1.2e-06
     - 100
     - 87.9 *
     - 121400 *
     - 0.063
     - 94.8
     - 17.2
   * - no_nor
     - ss
     - 2.25
     - 3.8e-04
     - 100.0
     - 85.6 *
     - 69230 *
     - 0.102
     - 100
     - 13.3
   * - no_nor
     - ff
     - 0.862
     - 5.3e-04
     - 100
     - 88.9 *
     - 185200 *
     - 0.032
     - 96.5
     - 19.9
   * - cut_keeper
     - tt
     - 1.74
     - 100 *
     - 100
     - 100
     - 8.2e-03
     - 0.063
     - 94.6
     - 17.2
   * - cut_keeper
     - ss
     - 2.14
     - 100 *
     - 100
     - 100
     - 0.010
     - 0.102
     - 100
     - 13.3
   * - cut_keeper
     - ff
     - 0.770
     - 100 *
     - 100
     - 100
     - 0.739
     - 0.034
     - 96.8
     - 19.9
   * - no_kgr
     - tt
     - 1.58
     - 1.2e-06
     - 100
     - 100.0
     - 8.2e-03
     - 0.040
     - 97.9
     - 16.1
   * - no_kgr
     - ss
     - 2.41
     - 5.1e-04
     - 100.0
     - 100.0
     - 0.010
     - 0.086
     - 100
     - 12.5
   * - no_kgr
     - ff
     - 0.928
     - 5.1e-04
     - 100
     - 100.0
     - 0.723
     - 0
     - 99.1
     - 18.5
   * - no_kgr_v10
     - tt
     - 2.02
     - 1.1e-05
     - 100
     - 100.0
     - 8.2e-03
     - 1.66 *
     - -6.41
     - 18.4
   * - no_kgr_v10
     - ss
     - 89.0 *
     - 1.6e-03
     - 7.60 *
     - 100.0
     - 0.010
     - 1.66 *
     - 29.1
     - 15.0
   * - no_kgr_v10
     - ff
     - 0.922
     - 6.4e-04
     - 100
     - 100.0
     - 0.723
     - 0.088
     - 97.9
     - 18.5
   * - no_kgr_v14
     - tt
     - 1.66
     - 9.2e-07
     - 100
     - 100.0
     - 8.2e-03
     - 0
     - 98.7
     - 16.1
   * - no_kgr_v14
     - ss
     - 2.65
     - 2.6e-04
     - 100.0
     - 100.0
     - 0.010
     - 0.044
     - 100
     - 12.5
   * - no_kgr_v14
     - ff
     - 0.945
     - 4.3e-04
     - 100
     - 100.0
     - 0.723
     - 0
     - 99.6
     - 18.5
   * - no_kgr_svt
     - tt
     - 2.00
     - 5.0e-05
     - 100.0
     - 100.0
     - 8.2e-03
     - 1.66 *
     - -5.76
     - 18.4
   * - no_kgr_svt
     - ss
     - 2.32
     - 1.9e-03
     - 99.8
     - 100.0
     - 0.010
     - 1.66 *
     - 31.8
     - 14.9
   * - no_kgr_svt
     - ff
     - 1.08
     - 8.8e-03
     - 100.0
     - 100.0
     - 0.723
     - 0.090
     - 97.9
     - 18.7

The departures are listed below with the figure that fails without them
and what they cost in delay, clock energy and devices, each against the
library form without that part at VREF 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 20 36 32 12

   * - Departure
     - Without it
     - Cost
     - Devices
   * - NOR of FOOT and X on KG (M4X, M3X)
     - 69 uW to 185 uW after an evaluation, because MN fights MP once
       FOOT decays; x_high_long_pct 86 % to 89 %
     - delay 7 %, 8 % and 8 % at tt, ss and ff_100C_1v95; clock energy
       unchanged
     - 2
   * - DYN keeper, two pfet_01v8_hvt of 0.42/0.30 in series on X
       (MKEEP1, MKEEP2)
     - hold_x_pct 100 % at every corner, since DYN drains as in the
       reference form
     - delay 14 % and 21 % at ss and ff_100C_1v95, 8 % less at tt;
       clock energy unchanged
     - 2
   * - KG restored by MKGR, gated by CLKB
     - at VREF 1.0 V, KG starts the next evaluation at -6 % of VREF at tt
       and 29 % at ss. MN is then off, x_kick_ns reads 1.66 ns, and at ss
       the seven inputs timed after an evaluation never switch X
       (x_high_pct 7.6 %). At 1.2 V and 1.4 V the NOR alone restores KG
       and every limit holds.
     - delay under 2 %; clock energy 7 % to 8 %
     - 1
   * - M2 nfet_01v8_lvt of 2.00 um
     - with nfet_01v8, every limit holds; delay 1.6 % to 2.8 % longer,
       leak_eval_nw 16 nW against 9.0 nW at ff_100C_1v95
     - one more threshold kind in the cell, shared with M3
     - 0
   * - M3 nfet_01v8_lvt of 6.00 um
     - with nfet_01v8 of 6.00 um, or nfet_01v8_lvt of 4.00 um, FOOT
       cannot pull KG down at ss_100C_1v60 and X reaches only 10 % and
       11 % of VDD
     - leak_eval_nw 9.0 nW at ff_100C_1v95, against 4.3 nW at 4.00 um and
       0.9 nW with nfet_01v8
     - 0
   * - M5 of 1.26 um
     - 0.42 um gives x_prehigh_pct 25 % to 69 %, 0.84 um 11 % to 12 %
     - clock energy 27 % to 28 % against 0.42 um
     - 0

MKGR is kept although the NOR alone meets every limit at 1.2 V. Without
MKGR the lower edge of the VREF window lies between 1.0 V and 1.2 V,
with it between 0.9 V and 1.0 V (section 2.7), and every evaluation
starts from the same KG. Without MKGR at 1.0 V, the first input timed,
after an idle cycle, switches X in 289 ps at tt, and the seven timed after
an evaluation in 384 ps.

2.4 Keeper drive
----------------

Plan section 3.2 names a conditional keeper, on only while no evaluation
is under way. The drives tried are listed below, each in place of the two
keepers on X: MKEEP2 on KGB, a VREF-supplied inverter of KG, with MKEEP1
still on X (drive_kgb, the conditional keeper of the plan); MKEEP2 on KGB
alone (drive_kgb_only); the same with the inverter supplied from VPWR
(drive_vpwr); KGB pulled up to VPWR by a PMOS on DYN (drive_dyn); MKEEP2
on a level shifter of KG to VPWR (drive_shift); and the keepers on X with
MKEEP1 at 0.15 um (keep_short) or alone (keep_single).

.. list-table::
   :header-rows: 1

   * - Form
     - Corner
     - tp over fd's
     - hold_x_pct
     - x_high_pct
     - leak_eval_nw
     - leak_evaluated_nw
     - eclk_fj
   * - lib
     - tt
     - 1.59
     - 1.2e-06
     - 100
     - 0.037
     - 8.2e-03
     - 17.2
   * - lib
     - ss
     - 2.44
     - 5.3e-04
     - 100.0
     - 0.314
     - 0.010
     - 13.3
   * - lib
     - ff
     - 0.931
     - 4.8e-04
     - 100
     - 8.97
     - 0.739
     - 19.9
   * - drive_kgb
     - tt
     - 1.75
     - 5.5e-07
     - 100
     - 0.037
     - 6.8e-03
     - 17.2
   * - drive_kgb
     - ss
     - 3.87 *
     - 1.9e-04
     - 91.5
     - 0.314
     - 9.7e-03
     - 13.3
   * - drive_kgb
     - ff
     - 0.936
     - 1.4e-04
     - 100
     - 8.97
     - 0.749
     - 19.9
   * - drive_kgb_only
     - tt
     - 1.93
     - 3.2e-07
     - 100
     - 0.037
     - 1.36
     - 17.2
   * - drive_kgb_only
     - ss
     - 4.34 *
     - 6.4e-05
     - 68.2 *
     - 0.314
     - 0.223
     - 13.3
   * - drive_kgb_only
     - ff
     - 0.887
     - 2.2e-05
     - 100
     - 8.97
     - 624 *
     - 19.9
   * - drive_vpwr
     - tt
     - 1.71
     - 3.1e-07
     - 100
     - 27.2
     - 8.3e-03
     - 17.3
   * - drive_vpwr
     - ss
     - 3.07 *
     - 6.5e-05
     - 99.9
     - 1.42
     - 0.010
     - 13.3
   * - drive_vpwr
     - ff
     - 0.878
     - 2.2e-05
     - 100
     - 7222 *
     - 0.789
     - 48.8
   * - drive_dyn
     - tt
     - 1.60
     - 3.7e-07
     - 100
     - 0.041
     - 8.3e-03
     - 17.2
   * - drive_dyn
     - ss
     - 282 *
     - 5.8e-05
     - 26.3 *
     - 0.315
     - 0.010
     - 13.3
   * - drive_dyn
     - ff
     - 0.897
     - 2.2e-05
     - 100
     - 9.06
     - 0.789
     - 19.9
   * - drive_shift
     - tt
     - 1.94
     - 3.7e-07
     - 100
     - 0.041
     - 0.012
     - 17.2
   * - drive_shift
     - ss
     - 282 *
     - 7.4e-05
     - 15.4 *
     - 0.315
     - 0.012
     - 25.5
   * - drive_shift
     - ff
     - 0.892
     - 2.1e-05
     - 100
     - 9.11
     - 0.896
     - 19.9
   * - keep_short
     - tt
     - 1.62
     - 8.3e-07
     - 100
     - 0.037
     - 8.2e-03
     - 17.2
   * - keep_short
     - ss
     - 3.25 *
     - 1.4e-04
     - 98.9
     - 0.314
     - 0.010
     - 13.3
   * - keep_short
     - ff
     - 0.931
     - 3.2e-04
     - 100
     - 8.97
     - 0.739
     - 19.9
   * - keep_single
     - tt
     - 3.58 *
     - 4.3e-07
     - 100
     - 0.037
     - 8.2e-03
     - 17.2
   * - keep_single
     - ss
     - 282 *
     - 6.3e-07
     - 0.528 *
     - 0.314
     - 0.010
     - 13.3
   * - keep_single
     - ff
     - 1.03
     - 1.0e-04
     - 100
     - 8.97
     - 0.739
     - 19.9

Every drive on KGB misses a limit. With KGB from a VREF-supplied inverter
the keeper's gate rises only to VREF, so it stays partly on while DYN must
fall, and at ss_100C_1v60 the delay is 3.87 times fd's with MKEEP1 on X,
4.35 times without it. Without the series device on X the keeper also
draws 624 nW after an evaluation at ff_100C_1v95. A KGB inverter on VPWR
idles with VREF on its input and draws 27 nW at tt and 7.2 uW at
ff_100C_1v95. The pull-up on DYN and the level shifter turn the keeper
off only once DYN has fallen, and at ss X reaches only 26 % and 15 % of
VDD. The keepers on
X meet every limit with two devices fewer than drive_kgb. A single keeper
of 0.42/0.30, or MKEEP1 at 0.15 um, is too strong for the diode footer at
ss_100C_1v60. The keeper cannot be weakened by length alone, because a
pfet_01v8_hvt of 0.42 um grows stronger past 0.30 um at ss_100C_1v60
(plan, section 3), so two are put in series.

The library form therefore departs from the plan's conditional keeper.
The chosen keeper is a conventional feedback keeper, on X, made weak
enough by its series pair.

2.5 Output driver MP
--------------------

MP sets both the delay at ss_100C_1v60, where DYN falls only to about
FOOT's level, and the static power at ff_100C_1v95, where its off-current
flows into X through MN. The sizes tried are listed below.

.. list-table::
   :header-rows: 1

   * - Form
     - Corner
     - tp over fd's
     - x_prehigh_pct
     - x_high_pct
     - leak_eval_nw
     - leak_pre_nw
   * - lib
     - tt
     - 1.59
     - 6.60
     - 100
     - 0.037
     - 0.030
   * - lib
     - ss
     - 2.44
     - 7.13
     - 100.0
     - 0.314
     - 0.302
   * - lib
     - ff
     - 0.931
     - 7.21
     - 100
     - 8.97
     - 6.10
   * - mp_hvt_15
     - tt
     - 1.88
     - 4.79
     - 100.0
     - 0.037
     - 0.030
   * - mp_hvt_15
     - ss
     - 2.86
     - 5.09
     - 99.7
     - 0.314
     - 0.302
   * - mp_hvt_15
     - ff
     - 1.01
     - 5.36
     - 100
     - 9.01
     - 6.13
   * - mp_hvt_30
     - tt
     - 1.44
     - 10.7 *
     - 100
     - 0.037
     - 0.030
   * - mp_hvt_30
     - ss
     - 2.52
     - 11.9 *
     - 100.0
     - 0.315
     - 0.303
   * - mp_hvt_30
     - ff
     - 0.891
     - 11.2 *
     - 100
     - 8.96
     - 6.08
   * - mp_svt_064
     - tt
     - 2.25
     - 2.85
     - 100.0
     - 0.229
     - 0.222
   * - mp_svt_064
     - ss
     - 2.67
     - 3.21
     - 99.6
     - 1.72
     - 1.71
   * - mp_svt_064
     - ff
     - 1.15
     - 3.95
     - 100.0
     - 66.0
     - 63.1
   * - mp_svt_084
     - tt
     - 1.82
     - 3.81
     - 100.0
     - 0.415
     - 0.408
   * - mp_svt_084
     - ss
     - 2.18
     - 4.42
     - 100.0
     - 2.54
     - 2.53
   * - mp_svt_084
     - ff
     - 0.998
     - 4.87
     - 100
     - 127 *
     - 124 *
   * - mp_lvt
     - tt
     - 1.31
     - 4.22
     - 100.0
     - 5.45
     - 5.44
   * - mp_lvt
     - ss
     - 1.63
     - 4.61
     - 100.0
     - 15.9
     - 15.9
   * - mp_lvt
     - ff
     - 1.02
     - 4.95
     - 100.0
     - 1155 *
     - 1153 *
   * - mp_lvt_long
     - tt
     - 3.46 *
     - 1.18
     - 98.7
     - 0.162
     - 0.155
   * - mp_lvt_long
     - ss
     - 4.69 *
     - 1.08
     - 51.9 *
     - 0.607
     - 0.595
   * - mp_lvt_long
     - ff
     - 2.23
     - 1.48
     - 99.9
     - 93.3
     - 90.4
   * - mp_header
     - tt
     - 3.08 *
     - 2.3e-03
     - 100.0
     - 1.54
     - 1.53
   * - mp_header
     - ss
     - 4.66 *
     - 0.073
     - 53.4 *
     - 9.77
     - 9.76
   * - mp_header
     - ff
     - 2.04
     - 0.021
     - 100.0
     - 260 *
     - 254 *

pfet_01v8_hvt of 2.00 um meets every limit. At 1.50 um it is slower
(2.86 times fd's at ss), and at 3.00 um M5 loses to it in precharge with
inputs high (x_prehigh_pct 10.7 % to 11.9 %). pfet_01v8 of 0.64 um also
meets every limit, but is slower than the hvt device at every corner and
leaks 66 nW at ff_100C_1v95, and at 0.84 um it leaks 127 nW. pfet_01v8_lvt
of 1.00/0.35 um is the fastest, 1.32 times fd's at tt, and leaks 1155 nW
at ff_100C_1v95. At 0.42/0.50 um it misses the delay at tt and ss. An
hvt header on KG over an lvt MP, with VREF at VDD less 0.5 V, misses both.
MP stays at the size that meets the limits, since equal-delay sizing
comes later (plan, section 3.4).

2.6 Other sizes
---------------

The other sizes tried are listed below.

.. list-table::
   :header-rows: 1

   * - Form
     - Corner
     - tp over fd's
     - x_prehigh_pct
     - x_high_pct
     - dyn_low_mv
     - leak_eval_nw
     - eclk_fj
   * - lib
     - tt
     - 1.59
     - 6.60
     - 100
     - 508
     - 0.037
     - 17.2
   * - lib
     - ss
     - 2.44
     - 7.13
     - 100.0
     - 510
     - 0.314
     - 13.3
   * - lib
     - ff
     - 0.931
     - 7.21
     - 100
     - 398
     - 8.97
     - 19.9
   * - m2_std
     - tt
     - 1.61
     - 6.60
     - 100
     - 554
     - 0.037
     - 17.2
   * - m2_std
     - ss
     - 2.52
     - 7.13
     - 100.0
     - 545
     - 0.360
     - 13.3
   * - m2_std
     - ff
     - 0.947
     - 7.21
     - 100
     - 504
     - 16.3
     - 19.9
   * - m2_narrow
     - tt
     - 1.65
     - 6.60
     - 100
     - 553
     - 0.038
     - 17.2
   * - m2_narrow
     - ss
     - 3.06 *
     - 7.13
     - 98.3
     - 595
     - 0.335
     - 13.3
   * - m2_narrow
     - ff
     - 0.965
     - 7.21
     - 100
     - 452
     - 11.5
     - 19.9
   * - m3_narrow
     - tt
     - 1.81
     - 6.57
     - 100
     - 522
     - 0.021
     - 17.2
   * - m3_narrow
     - ss
     - 282 *
     - 7.09
     - 11.2 *
     - 954
     - 0.181
     - 13.3
   * - m3_narrow
     - ff
     - 1.000
     - 7.19
     - 100
     - 393
     - 4.29
     - 19.9
   * - m3_std
     - tt
     - 2.44
     - 6.61
     - 100
     - 513
     - 6.6e-03
     - 17.2
   * - m3_std
     - ss
     - 282 *
     - 7.15
     - 10.1 *
     - 900
     - 0.057
     - 13.3
   * - m3_std
     - ff
     - 1.09
     - 7.18
     - 100
     - 393
     - 0.894
     - 19.9
   * - m5_small
     - tt
     - 1.56
     - 55.4 *
     - 100
     - 506
     - 0.037
     - 13.6
   * - m5_small
     - ss
     - 2.38
     - 69.3 *
     - 100.0
     - 506
     - 0.314
     - 10.5
   * - m5_small
     - ff
     - 0.913
     - 25.4 *
     - 100
     - 397
     - 8.97
     - 15.5
   * - m5_mid
     - tt
     - 1.57
     - 10.7 *
     - 100
     - 507
     - 0.037
     - 15.4
   * - m5_mid
     - ss
     - 2.41
     - 11.9 *
     - 100.0
     - 508
     - 0.314
     - 11.9
   * - m5_mid
     - ff
     - 0.922
     - 11.0 *
     - 100
     - 397
     - 8.97
     - 17.7
   * - m5_wide
     - tt
     - 1.60
     - 4.89
     - 100
     - 508
     - 0.037
     - 19.0
   * - m5_wide
     - ss
     - 2.48
     - 5.18
     - 100.0
     - 512
     - 0.314
     - 14.7
   * - m5_wide
     - ff
     - 0.940
     - 5.43
     - 100
     - 398
     - 8.97
     - 22.1

M2 and M3 are discussed in section 2.3. M2 of 1.00 um misses the delay at
ss_100C_1v60 (3.06 times fd's). M5 of 1.68 um would leave more margin in
x_prehigh_pct (4.9 % to 5.4 %) for 10 % to 11 % more clock energy. At 1.26 um the
margin is 2.8 points of VDD at ff_100C_1v95, and at sf_025C_1v80, where
the plan also asks for it, x_prehigh_pct is 5.7 % (run S2).

2.7 VREF rule
-------------

VREF feeds the NOR, so it sets both how far FOOT must rise to pull KG
down and how hard MN holds X. The library form was run at the values
below, and at the tracking rule 0.6 VDD (1.08 V, 0.96 V and 1.17 V).

.. list-table::
   :header-rows: 1

   * - Form
     - Corner
     - tp over fd's
     - hold_x_pct
     - x_kick_ns
     - kg_restore_pct
     - leak_eval_nw
   * - lib_v07
     - tt
     - 1.57
     - 4.91
     - 1.66 *
     - 82.2
     - 0.014
   * - lib_v07
     - ss
     - 2.54
     - 7.0e-03
     - 1.66 *
     - 101
     - 0.109
   * - lib_v07
     - ff
     - 0.938
     - 0.495
     - 1.67 *
     - 80.0
     - 2.69
   * - lib_v08
     - tt
     - 1.50
     - 3.8e-03
     - 1.67 *
     - 85.4
     - 0.017
   * - lib_v08
     - ss
     - 2.33
     - 0.014
     - 1.66 *
     - 99.6
     - 0.138
   * - lib_v08
     - ff
     - 0.922
     - 3.3e-03
     - 0.507 *
     - 85.0
     - 3.43
   * - lib_v09
     - tt
     - 1.48
     - 7.1e-03
     - 0.523 *
     - 88.4
     - 0.020
   * - lib_v09
     - ss
     - 2.33
     - 7.9e-03
     - 0.770 *
     - 96.8
     - 0.172
   * - lib_v09
     - ff
     - 0.922
     - 6.0e-04
     - 0.175
     - 89.6
     - 4.37
   * - lib_v10
     - tt
     - 1.51
     - 7.2e-04
     - 0.180
     - 90.9
     - 0.025
   * - lib_v10
     - ss
     - 2.39
     - 1.8e-03
     - 0.230
     - 99.8
     - 0.213
   * - lib_v10
     - ff
     - 0.925
     - 5.9e-04
     - 0.095
     - 92.9
     - 5.56
   * - lib_v11
     - tt
     - 1.55
     - 1.3e-06
     - 0.091
     - 93.1
     - 0.030
   * - lib_v11
     - ss
     - 2.42
     - 9.8e-04
     - 0.127
     - 100
     - 0.259
   * - lib_v11
     - ff
     - 0.927
     - 5.3e-04
     - 0.055
     - 95.2
     - 7.07
   * - lib
     - tt
     - 1.59
     - 1.2e-06
     - 0.047
     - 94.5
     - 0.037
   * - lib
     - ss
     - 2.44
     - 5.3e-04
     - 0.090
     - 100
     - 0.314
   * - lib
     - ff
     - 0.931
     - 4.8e-04
     - 0
     - 96.7
     - 8.97
   * - lib_v13
     - tt
     - 1.63
     - 9.9e-07
     - 0
     - 95.6
     - 0.046
   * - lib_v13
     - ss
     - 2.51
     - 3.3e-04
     - 0.068
     - 100
     - 0.377
   * - lib_v13
     - ff
     - 0.938
     - 4.4e-04
     - 0
     - 97.6
     - 11.4
   * - lib_v14
     - tt
     - 1.68
     - 8.7e-07
     - 0
     - 96.3
     - 0.056
   * - lib_v14
     - ss
     - 2.70
     - 2.5e-04
     - 0.046
     - 100
     - 0.451
   * - lib_v14
     - ff
     - 0.948
     - 4.1e-04
     - 0
     - 98.2
     - 14.3
   * - lib_v06vdd
     - tt
     - 1.55
     - 1.3e-06
     - 0.102
     - 92.7
     - 0.029
   * - lib_v06vdd
     - ss
     - 2.37
     - 3.2e-03
     - 0.342
     - 98.5
     - 0.196
   * - lib_v06vdd
     - ff
     - 0.930
     - 4.9e-04
     - 0.021
     - 96.3
     - 8.36

Below 1.0 V MN's gate drive is too weak and x_kick_ns fails: at 0.7 V and
0.8 V at every corner, at 0.9 V at tt and ss. At 0.7 V the hold also
loses 4.9 % of VDD at tt. From 1.0 V to 1.4 V every limit holds at every
corner, and the delay at ss_100C_1v60 grows from 2.39 to 2.70 times fd's
as the NOR's trip point rises. The window is therefore 1.0 V to at least
1.4 V at tt_025C_1v80 and ss_100C_1v60, and 0.9 V to at least 1.4 V at
ff_100C_1v95, in steps of 0.1 V. Its upper edge lies above the values
run.

The rule is one value, 1.2 V, at every corner. It lies 0.2 V above the
lowest passing step and 0.3 V above the highest failing one, and 0.2 V
below the highest value run. The tracking rule 0.6 VDD also meets every
limit, but at ss_100C_1v60 it sits 0.06 V above the failing 0.9 V step.
The VREF generator, a later cell, therefore needs only a fixed value
within plus or minus 0.2 V.

2.8 Keeper faults and bounds
----------------------------

The faults of plan section 10 were planted in design form in the library
schematic, each gate tied to the rail that turns its device off: MN's gate
cut (cut_mn), the DYN keeper's gates cut (cut_keeper), the diode footer's
gate-drain tie opened (cut_m2, M2's gate on VGND), and VREF moved onto
VPWR (vref_vpwr). Their figures are listed below.

.. list-table::
   :header-rows: 1

   * - Form
     - Corner
     - tp over fd's
     - hold_x_pct
     - x_high_pct
     - dyn_low_mv
     - x_kick_ns
     - leak_eval_nw
   * - lib
     - tt
     - 1.59
     - 1.2e-06
     - 100
     - 508
     - 0.047
     - 0.037
   * - lib
     - ss
     - 2.44
     - 5.3e-04
     - 100.0
     - 510
     - 0.090
     - 0.314
   * - lib
     - ff
     - 0.931
     - 4.8e-04
     - 100
     - 398
     - 0
     - 8.97
   * - cut_mn
     - tt
     - 1.63
     - 2.93
     - 100
     - 517
     - 1.66 *
     - 0.036
   * - cut_mn
     - ss
     - 2.73
     - 2.37
     - 99.9
     - 545
     - 1.66 *
     - 0.314
   * - cut_mn
     - ff
     - 0.986
     - 28.3 *
     - 100
     - 399
     - 1.66 *
     - 472 *
   * - cut_keeper
     - tt
     - 1.74
     - 100 *
     - 100
     - 377
     - 0.063
     - 0.036
   * - cut_keeper
     - ss
     - 2.14
     - 100 *
     - 100
     - 314
     - 0.102
     - 0.422
   * - cut_keeper
     - ff
     - 0.770
     - 100 *
     - 100
     - 363
     - 0.034
     - 0.705
   * - cut_m2
     - tt
     - 1.68
     - 1.2e-06
     - 100.0
     - 617
     - 0.047
     - 0.038
   * - cut_m2
     - ss
     - 3.31 *
     - 5.2e-04
     - 88.8 *
     - 649
     - 0.090
     - 0.314
   * - cut_m2
     - ff
     - 0.978
     - 4.7e-04
     - 100
     - 642
     - 0
     - 10.1
   * - vref_vpwr
     - tt
     - 2.37
     - 6.7e-07
     - 100
     - 494
     - 0
     - 0.129
   * - vref_vpwr
     - ss
     - 3.95 *
     - 1.8e-04
     - 85.1 *
     - 592
     - 0
     - 0.633
   * - vref_vpwr
     - ff
     - 1.14
     - 3.3e-04
     - 100
     - 383
     - 0
     - 49.3

With the DYN keeper holding DYN, MP stays off in a hold, so cutting MN
leaves hold_x_pct at 2.9 % and 2.4 % of VDD at tt and ss. Only at
ff_100C_1v95 does MP's off-current lift X past the limit (28 %). The
kick separates the two at every corner: a working MN reads 0 ns to 0.09
ns at 1.2 V and at most 0.23 ns over the VREF window of section 2.7, and
a cut one 1.66 ns, the whole time left after the kick. The bound is set at
0.5 ns, 2.2 times the worst working value and 3.3 times under the cut
one. The kick puts 5.4 fC on X at tt (3 fF times VDD). It lifts X to 8 %
to 21 % of VDD with MN working and to 27 % with MN cut, and KG stays at
94 % of its level or more, so the NOR does not trip.

Cutting the DYN keeper's gates gives hold_x_pct of 100 % at every corner,
as the issue asks.

Opening the diode footer's tie leaves FOOT charged through the legs only,
and DYN stops at 617 mV to 649 mV against the library form's 398 mV to
510 mV at 1.2 V and at most 522 mV over the VREF window. The study sets
dyn_low_mv's window at 300 mV to 580 mV, which holds the library form at
its three corners and catches the fault at each of them. At ss the fault
also fails tp_ps (3.31 times fd's) and x_high_pct (88.9 %). At
fs_025C_1v80, outside the study's corners, the library form reads 610 mV
(run S2), past the upper edge. The window is therefore set again once the
drawn cell is measured at all seven corners.

VREF on VPWR fails at ss_100C_1v60 only: tp is 3.95 times fd's and X
reaches 85 % of VDD. At tt and ff_100C_1v95 it meets every limit, so of
the CI corners only ss catches it.

2.9 Not covered
---------------

The study ran three corners on schematics. fs_025C_1v80 and sf_025C_1v80
were run once each for the library form (run S2). At fs the delay is
598 ps, 2.88 times fd's 207.5 ps there (datasheet, section 2.6), close to
the limit, and dyn_low_mv is 610 mV. At sf, x_prehigh_pct is 5.7 %. The
other corners, mismatch, the extracted parasitics and the 16-input form
were not run. The delay limit of three times fd's stands in for t_eq,
which step 8 of the plan sets. The keeper's strength was set for the
hold of 20 % of VDD over 1 ms, and higher hold levels were not run on the
chosen form. Runs made while the variants list was written are not
quoted.


3. Runs
=======

The runs of this study are listed below, both made on 2026-12-20 with the
bench as committed with it.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - S1
     - ``make study`` (bench/dfd_study.tcl with seven sessions at once):
       the 42 variants of bench/dfd_variants.tcl and ivdo__fd_or8_1 at
       tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95. Its table is
       doc/dfd_study_S1.txt, and the per-input values stay in each run's
       values.txt under build/study.
   * - S2
     - ``tclsh bench/study.tcl ivdo__dfd_or8_1 -corner C -from schematic``
       at sf_025C_1v80 and fs_025C_1v80
