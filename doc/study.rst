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
five corners, with ivdo__fd_or8_1 on its extracted netlist beside it.
The corners are the plan's three for this study, tt_025C_1v80,
ss_100C_1v60 and ff_100C_1v95, where the legs and every low-threshold
device leak most, and the skewed fs_025C_1v80 and sf_025C_1v80, which the
study's design review showed to bind the delay and the VREF rule. ``make
study`` runs the whole set and writes build/study/table.txt.

A schematic has no wiring. The drawn fd_or8 carries 1.79 fF on DYN in its
extracted netlist, so the study adds that capacitance from DYN to VGND
in the variants whose names end in cdyn.

1.1 Limits
----------

The study holds every form to the limits below, at each of its three
corners. They are the limits of the plan, section 7.2, with the numbers
that the fd bench states. The delay limit is three times fd_or8's own
delay at the same corner, since the equal-delay target t_eq is set only
once all three OR8 cells are measured. fd_or8 reads 190.4 ps, 311.9 ps,
147.4 ps, 207.5 ps and 185.4 ps at tt, ss, ff_100C_1v95, fs and sf in run
S1.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Figure
     - Limit
     - Reason
   * - tp_ps
     - 3 times fd's
     - the delay at the same corner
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
       fall (1.66 ns) when it stays there. In runs S1 to S3 the charge
       that the kick source delivered had to be the stated one within
       1 %; the bench now takes the charge that reached X from X's rise
       and the channels to ground, within 10 % (datasheet, section 6.9).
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
this circuit and departs from it in the places listed in section 2.3.
Both forms are schematics in cells/, written from cells/sizes.tcl. Every
figure of this section comes from run S1 (section 3) unless another run
is named, and a figure past its limit is marked with an asterisk. The
rows lib_cdyn_v11, drive_dyn_cdyn, m2_narrow_cdyn and m3_narrow_cdyn come
from run S2.

2.1 Reference form
------------------

The reference form has the paper's minimum widths (0.42 um, and 0.84 um
for M3 and the clock inverter's PMOS) and every length at 0.15 um. The
paper sizes MP for delay, and MP is a pfet_01v8_hvt of 2.00 um here, M2 an
nfet_01v8 of 1.00 um. The table below gives the figures that fail, at
three values of VREF, with the delay over fd_or8's at the same corner.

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
     - ff_100C
     - 0.972
     - 94.2 *
     - 34.8 *
     - 93.2
     - 48920 *
     - 111300 *
     - 1230
   * - ref
     - fs
     - 2.27
     - 1.1e-04
     - 70.9 *
     - 97.5
     - 5.5e-03
     - 28540 *
     - 1755
   * - ref
     - sf
     - 2.02
     - 92.1 *
     - 32.5 *
     - 90.7
     - 0.023
     - 96530 *
     - 1351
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
     - ff_100C
     - 0.975
     - 97.9 *
     - 49.3 *
     - 97.8
     - 31380 *
     - 42210 *
     - 1236
   * - ref_v08
     - fs
     - 2.35
     - 1.0e-03
     - 70.9 *
     - 99.8
     - 5.5e-03
     - 2430 *
     - 1762
   * - ref_v08
     - sf
     - 2.03
     - 100 *
     - 32.5 *
     - 97.2
     - 0.021
     - 36260 *
     - 1354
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
     - ff_100C
     - 0.973
     - 89.9 *
     - 25.6 *
     - 85.6 *
     - 50400 *
     - 184900 *
     - 1261
   * - ref_v12
     - fs
     - 2.43
     - 5.0e-05
     - 52.0 *
     - 89.9 *
     - 5.5e-03
     - 82090 *
     - 1751
   * - ref_v12
     - sf
     - 1.87
     - 85.1 *
     - 32.2 *
     - 71.0 *
     - 0.026
     - 162100 *
     - 1347

No VREF in the run brings the reference form within the limits. DYN has no
keeper, so with every input held at 20 % of VDD the legs drain it through
FOOT. FOOT stays too low to switch the VREF inverter, MP turns fully on,
and MN cannot hold X against it. X ends at 21 % to 100 % of VDD at every
corner but fs_025C_1v80, where the slow PMOS keeps it low. After an
evaluation the diode current dies away, FOOT decays, the inverter raises
KG again, and MN fights a fully driven MP. That draws 2.4 uW to 185 uW in
leak_evaluated_nw, and at ff_100C_1v95 the drained idle state draws 31 uW
to 50 uW in leak_eval_nw. With inputs high in precharge, M5 at 0.42 um
loses to MP, and X reaches 26 % to 71 % of VDD. At VREF 1.2 V the raised
KG also pulls X down over a long evaluation, to 71 % to 90 % of VDD. At
ss_100C_1v60 the UNA search finds no root, since the average of X stays
below that of the input pulse up to VDD. Only the delay meets its limit,
at 0.97 to 2.89 times fd's.

2.2 Library form
----------------

The library form is listed below. It departs from the paper in the NOR
on KG, in MKGR, in the DYN keeper and in the kinds and widths of M2, M3,
M5 and MP (section 2.3). VREF is 1.1 V at every corner (section 2.7).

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
   * - MKEEP1 to MKEEP3
     - pfet_01v8_hvt
     - 0.42/0.30 each
     - in series from VPWR to DYN, every gate on X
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
     - pfet_01v8
     - 0.64/0.15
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

The cell has 24 devices, against 18 in the reference form and 13 in
ivdo__fd_or8_1. Its figures at VREF 1.1 V are listed below, on the
schematic alone (lib_v11) and with 1.79 fF on DYN (lib_cdyn_v11, run S2),
beside fd_or8's on its extracted netlist. Every limit of section 1.1
holds at every corner in both.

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
     - ff_100C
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
   * - fd
     - fs
     - 208
     - -
     - 9.8e-07
     - 1.0e-04
     - 100
     - -
     - -
     - 3.1e-03
     - 3.0e-03
     - 5.8e-03
     - 6.52
     - -
     - 982
   * - fd
     - sf
     - 185
     - -
     - 1.4e-06
     - 7.8e-05
     - 100
     - -
     - -
     - 0.012
     - 2.8e-03
     - 6.3e-03
     - 6.40
     - -
     - 708
   * - lib_v11
     - tt
     - 429
     - 2.25
     - 2.2e-04
     - 3.05
     - 100.0
     - 100.0
     - 469
     - 0.222
     - 0.216
     - 8.2e-03
     - 17.2
     - 0.087
     - 1411
   * - lib_v11
     - ss
     - 816
     - 2.62
     - 6.8e-04
     - 3.53
     - 99.7
     - 100.0
     - 415
     - 1.67
     - 1.66
     - 0.010
     - 13.3
     - 0.123
     - 1338
   * - lib_v11
     - ff_100C
     - 170
     - 1.15
     - 8.4e-03
     - 4.16
     - 100.0
     - 100.0
     - 382
     - 64.1
     - 61.8
     - 0.736
     - 20.1
     - 0.050
     - 1171
   * - lib_v11
     - fs
     - 422
     - 2.04
     - 8.5e-04
     - 3.46
     - 100.0
     - 100.0
     - 525
     - 1.70
     - 1.69
     - 7.4e-03
     - 17.3
     - 0.149
     - 1600
   * - lib_v11
     - sf
     - 449
     - 2.42
     - 6.4e-04
     - 2.46
     - 100.0
     - 100.0
     - 418
     - 0.162
     - 0.111
     - 0.013
     - 17.0
     - 0.048
     - 1221
   * - lib_cdyn_v11
     - tt
     - 388
     - 2.04
     - 1.3e-04
     - 3.05
     - 100.0
     - 100.0
     - 520
     - 0.222
     - 0.216
     - 8.2e-03
     - 17.2
     - 0.087
     - 1469
   * - lib_cdyn_v11
     - ss
     - 762
     - 2.44
     - 5.4e-04
     - 3.54
     - 99.4
     - 100.0
     - 508
     - 1.67
     - 1.66
     - 0.010
     - 13.3
     - 0.123
     - 1430
   * - lib_cdyn_v11
     - ff_100C
     - 190
     - 1.29
     - 8.7e-03
     - 4.16
     - 100.0
     - 100.0
     - 402
     - 64.1
     - 61.8
     - 0.736
     - 20.1
     - 0.049
     - 1200
   * - lib_cdyn_v11
     - fs
     - 531
     - 2.56
     - 1.1e-03
     - 3.46
     - 100.0
     - 100.0
     - 598
     - 1.70
     - 1.69
     - 7.4e-03
     - 17.3
     - 0.151
     - 1658
   * - lib_cdyn_v11
     - sf
     - 394
     - 2.12
     - 2.6e-04
     - 2.46
     - 100.0
     - 100.0
     - 462
     - 0.162
     - 0.111
     - 0.013
     - 17.0
     - 0.047
     - 1280

The delay is 2.04 to 2.62 times fd's on the schematic and 1.29 to 2.56
times with the DYN wiring, and the worst static power is 64 nW at
ff_100C_1v95, MP's off-current in the idle states, 1.6 times under the
bound. The clock energy is 2.6 to 3.1 times fd's. The local clock
inverter drives M1, M5 and MKGR besides the precharge device, and M5 at
1.26 um alone adds 26 % to 28 % to the clock energy of a 0.42 um one
(section 2.6). DYN falls to 382 mV to 525 mV at the end of an evaluation,
the reduced swing that the paper aims at. UNA is 1171 mV to 1600 mV,
against fd's 708 mV to 982 mV. The stack of the diode footer and the
legs, with the keeper, rejects noise pulses of 1 ns up to these
amplitudes. MKGR brings KG back to VREF in every precharge, so the eight
inputs have the same delay to within 1 ps at each corner (the per-input
values of run S1).

Static power with inputs high in precharge breaks the input protocol. It
is 147 uW to 459 uW over the five corners, mostly MPRE against the legs
and MP against M5, and it is stated rather than bounded. The plan's
sketch drew 60 uA to 340 uA here.

2.3 Departures and their cost
-----------------------------

The forms were compared at VREF 1.2 V, where the sizes were chosen,
before the rule was set (section 2.7). Each departure is measured by
taking it out of the library form again: the NOR replaced by the paper's
inverter (M4X's and M3X's gates on VGND), the DYN keeper cut (every gate
on VPWR), and MKGR left out at 1.2 V and at 1.0 V.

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
     - 2.42
     - 1.5e-04
     - 100.0
     - 100.0
     - 8.2e-03
     - 0.041
     - 94.6
     - 17.2
   * - lib
     - ss
     - 2.84
     - 3.5e-04
     - 99.5
     - 100.0
     - 0.010
     - 0.087
     - 100
     - 13.3
   * - lib
     - ff_100C
     - 1.19
     - 7.2e-03
     - 100.0
     - 100.0
     - 0.739
     - 0
     - 96.7
     - 20.1
   * - lib
     - fs
     - 2.16
     - 3.9e-04
     - 100.0
     - 100.0
     - 7.4e-03
     - 0.089
     - 95.1
     - 17.3
   * - lib
     - sf
     - 2.61
     - 3.5e-04
     - 100.0
     - 100.0
     - 0.013
     - 0
     - 94.2
     - 17.0
   * - no_nor
     - tt
     - 2.30
     - 1.4e-04
     - 100.0
     - 58.1 *
     - 96290 *
     - 0.058
     - 94.8
     - 17.2
   * - no_nor
     - ss
     - 2.71
     - 3.5e-04
     - 99.6
     - 51.0 *
     - 51060 *
     - 0.099
     - 100
     - 13.3
   * - no_nor
     - ff_100C
     - 1.09
     - 7.3e-03
     - 100.0
     - 70.1 *
     - 168900 *
     - 0.024
     - 96.5
     - 20.1
   * - no_nor
     - fs
     - 2.05
     - 3.6e-04
     - 100.0
     - 79.1 *
     - 78640 *
     - 0.105
     - 95.4
     - 17.3
   * - no_nor
     - sf
     - 2.47
     - 3.5e-04
     - 100.0
     - 50.8 *
     - 86090 *
     - 0
     - 94.3
     - 17.0
   * - cut_keeper
     - tt
     - 7.14 *
     - 100 *
     - 91.0
     - 100.0
     - 8.2e-03
     - 0.065
     - 94.6
     - 17.2
   * - cut_keeper
     - ss
     - 4.53 *
     - 104 *
     - 61.4 *
     - 100.0
     - 0.010
     - 0.104
     - 100
     - 13.3
   * - cut_keeper
     - ff_100C
     - 1.27
     - 100 *
     - 100
     - 100
     - 0.739
     - 0.037
     - 96.8
     - 20.0
   * - cut_keeper
     - fs
     - 2.94
     - 100 *
     - 100
     - 100
     - 7.4e-03
     - 0.110
     - 95.0
     - 17.2
   * - cut_keeper
     - sf
     - 7.66 *
     - 100 *
     - 76.2 *
     - 100.0
     - 0.013
     - 0.011
     - 94.2
     - 17.0
   * - no_kgr
     - tt
     - 2.40
     - 1.4e-04
     - 100.0
     - 100.0
     - 8.2e-03
     - 0.034
     - 97.9
     - 16.1
   * - no_kgr
     - ss
     - 2.81
     - 3.5e-04
     - 99.5
     - 100.0
     - 0.010
     - 0.083
     - 100
     - 12.5
   * - no_kgr
     - ff_100C
     - 1.19
     - 7.3e-03
     - 100.0
     - 100.0
     - 0.723
     - 0
     - 99.0
     - 18.7
   * - no_kgr
     - fs
     - 2.15
     - 3.9e-04
     - 100.0
     - 100.0
     - 7.4e-03
     - 0.086
     - 97.8
     - 16.1
   * - no_kgr
     - sf
     - 2.60
     - 3.7e-04
     - 100.0
     - 100.0
     - 0.013
     - 0
     - 88.1
     - 17.0
   * - no_kgr_v10
     - tt
     - 2.09
     - 5.1e-05
     - 100.0
     - 100.0
     - 8.2e-03
     - 1.66 *
     - -4.56
     - 18.4
   * - no_kgr_v10
     - ss
     - 2.38
     - 6.2e-04
     - 99.8
     - 100.0
     - 0.010
     - 1.66 *
     - 33.6
     - 14.8
   * - no_kgr_v10
     - ff_100C
     - 1.12
     - 0.011
     - 100.0
     - 100.0
     - 0.723
     - 0.084
     - 97.8
     - 18.7
   * - no_kgr_v10
     - fs
     - 1.91
     - 2.9e-03
     - 100.0
     - 100.0
     - 7.4e-03
     - 0.680 *
     - 79.1
     - 17.3
   * - no_kgr_v10
     - sf
     - 2.27
     - 6.3e-04
     - 100.0
     - 100.0
     - 0.013
     - 1.66 *
     - -23.2
     - 16.6

The departures are listed below with the figure that fails without them
and what they cost, each against the library form at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 20 36 32 12

   * - Departure
     - Without it
     - Cost
     - Devices
   * - NOR of FOOT and X on KG (M4X, M3X)
     - 51 uW to 169 uW after an evaluation, because MN fights MP once
       FOOT decays; x_high_long_pct 51 % to 79 %
     - delay 5 % to 9 %; clock energy unchanged
     - 2
   * - DYN keeper, three pfet_01v8_hvt of 0.42/0.30 in series on X
       (MKEEP1 to MKEEP3)
     - hold_x_pct 100 % at every corner, since DYN drains as in the
       reference form
     - see section 2.4; clock energy unchanged
     - 3
   * - KG restored by MKGR, gated by CLKB
     - at VREF 1.0 V, KG starts the evaluation after an evaluation at
       -5 %, 34 %, 79 % and -23 % of VREF at tt, ss, fs and sf, MN is
       then too weak, and x_kick_ns reads 0.68 ns to 1.66 ns. At 1.2 V the
       NOR alone restores KG and every limit holds.
     - delay under 1.2 %; clock energy 7 % at four corners, none at sf
     - 1
   * - M2 nfet_01v8_lvt of 2.00 um
     - with nfet_01v8 every limit holds, the delay within 1.6 %, and
       leak_eval_nw 73 nW against 66 nW at ff_100C_1v95
     - one more threshold kind, shared with M3
     - 0
   * - M3 nfet_01v8_lvt of 6.00 um
     - with nfet_01v8 the delay misses at tt, ss, fs and sf (up to 5.1
       times fd's, 74 % of VDD at ss)
     - leak_eval_nw 66 nW against 58 nW at ff_100C_1v95
     - 0
   * - MP pfet_01v8 of 0.64 um, where the paper's form has the kit's hvt
       device
     - with pfet_01v8_hvt of 2.00 um the delay misses at ss and fs once
       DYN carries 1.79 fF (section 2.5)
     - leak_eval_nw 66 nW against 9.0 nW at ff_100C_1v95
     - 0
   * - M5 of 1.26 um
     - 0.42 um gives x_prehigh_pct 11.3 % to 12.4 % at ss, ff_100C_1v95
       and fs
     - clock energy 26 % to 28 % against 0.42 um
     - 0

MKGR is kept although the NOR alone meets every limit at 1.2 V. Without
it the lower edge of the VREF window lies between 1.0 V and 1.2 V, with
it between 0.9 V and 1.0 V, so MKGR buys 0.1 V to 0.3 V of window below
the rule.

2.4 Keeper drive
----------------

With the keeper fully on and one leg on, DYN settles where the keeper's
current meets what the leg and the diode footer can sink. If that level
lies above MP's trip point the cell cannot evaluate from rest and only
wins a race, which wiring on DYN loses. The keeper must therefore be weak
enough for the diode footer at ss_100C_1v60 and fs_025C_1v80, and a
pfet_01v8_hvt of 0.42 um cannot be weakened by length alone, since it
grows stronger past 0.30 um at ss_100C_1v60 (plan, section 3). The
drives tried are listed below: two keepers in series on X (keep2), one
(keep_single), MKEEP3 on KGB, a VREF-supplied inverter of KG, with
MKEEP1 and MKEEP2 on X (drive_kgb, the conditional keeper of plan section
3.2), MKEEP3 on KGB with the other two always on (drive_kgb_only), its
inverter supplied from VPWR (drive_vpwr), KGB pulled up to VPWR by a PMOS
on DYN (drive_dyn), and MKEEP3 on a level shifter of KG to VPWR
(drive_shift). Forms marked cdyn carry 1.79 fF on DYN.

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
     - 2.42
     - 1.5e-04
     - 100.0
     - 0.229
     - 8.2e-03
     - 17.2
   * - lib
     - ss
     - 2.84
     - 3.5e-04
     - 99.5
     - 1.72
     - 0.010
     - 13.3
   * - lib
     - ff_100C
     - 1.19
     - 7.2e-03
     - 100.0
     - 66.0
     - 0.739
     - 20.1
   * - lib
     - fs
     - 2.16
     - 3.9e-04
     - 100.0
     - 1.70
     - 7.4e-03
     - 17.3
   * - lib
     - sf
     - 2.61
     - 3.5e-04
     - 100.0
     - 0.201
     - 0.013
     - 17.0
   * - lib_cdyn
     - tt
     - 2.05
     - 4.7e-05
     - 100.0
     - 0.229
     - 8.2e-03
     - 17.2
   * - lib_cdyn
     - ss
     - 2.45
     - 4.3e-04
     - 99.4
     - 1.72
     - 0.010
     - 13.3
   * - lib_cdyn
     - ff_100C
     - 1.29
     - 7.5e-03
     - 100.0
     - 66.0
     - 0.739
     - 20.1
   * - lib_cdyn
     - fs
     - 2.50
     - 5.7e-04
     - 100.0
     - 1.70
     - 7.4e-03
     - 17.3
   * - lib_cdyn
     - sf
     - 2.13
     - 1.4e-04
     - 100.0
     - 0.201
     - 0.013
     - 17.0
   * - keep2
     - tt
     - 2.25
     - 2.5e-05
     - 100.0
     - 0.229
     - 8.2e-03
     - 17.2
   * - keep2
     - ss
     - 2.67
     - 4.8e-04
     - 99.6
     - 1.72
     - 0.010
     - 13.3
   * - keep2
     - ff_100C
     - 1.15
     - 6.1e-03
     - 100.0
     - 66.0
     - 0.739
     - 20.1
   * - keep2
     - fs
     - 2.18
     - 2.8e-04
     - 100.0
     - 1.70
     - 7.4e-03
     - 17.3
   * - keep2
     - sf
     - 2.44
     - 6.4e-05
     - 100.0
     - 0.201
     - 0.013
     - 17.0
   * - keep2_cdyn
     - tt
     - 2.06
     - 2.8e-05
     - 100.0
     - 0.229
     - 8.2e-03
     - 17.2
   * - keep2_cdyn
     - ss
     - 2.84
     - 5.9e-04
     - 98.4
     - 1.72
     - 0.010
     - 13.3
   * - keep2_cdyn
     - ff_100C
     - 1.25
     - 6.2e-03
     - 100.0
     - 66.0
     - 0.739
     - 20.1
   * - keep2_cdyn
     - fs
     - 5.61 *
     - 2.8e-04
     - 94.2
     - 1.70
     - 7.4e-03
     - 17.3
   * - keep2_cdyn
     - sf
     - 2.09
     - 1.7e-04
     - 100.0
     - 0.201
     - 0.013
     - 17.0
   * - keep_single
     - tt
     - 2.39
     - 2.4e-05
     - 100.0
     - 0.229
     - 8.2e-03
     - 17.2
   * - keep_single
     - ss
     - 412 *
     - 3.4e-04
     - 4.06 *
     - 1.72
     - 0.010
     - 13.3
   * - keep_single
     - ff_100C
     - 1.17
     - 5.6e-03
     - 100
     - 66.0
     - 0.739
     - 20.1
   * - keep_single
     - fs
     - 618 *
     - 2.8e-04
     - 2.74 *
     - 1.70
     - 7.4e-03
     - 17.3
   * - keep_single
     - sf
     - 2.26
     - 1.5e-05
     - 100.0
     - 0.201
     - 0.013
     - 17.0
   * - drive_kgb
     - tt
     - 2.46
     - 1.3e-04
     - 100.0
     - 0.229
     - 6.8e-03
     - 17.2
   * - drive_kgb
     - ss
     - 2.93
     - 4.5e-04
     - 99.1
     - 1.72
     - 9.7e-03
     - 13.3
   * - drive_kgb
     - ff_100C
     - 1.21
     - 6.5e-03
     - 100.0
     - 66.0
     - 0.749
     - 20.1
   * - drive_kgb
     - fs
     - 2.28
     - 3.3e-04
     - 100.0
     - 1.70
     - 6.4e-03
     - 17.3
   * - drive_kgb
     - sf
     - 2.69
     - 2.1e-04
     - 100.0
     - 0.201
     - 0.011
     - 17.0
   * - drive_kgb_cdyn
     - tt
     - 2.11
     - 5.0e-05
     - 100.0
     - 0.229
     - 6.8e-03
     - 17.2
   * - drive_kgb_cdyn
     - ss
     - 2.67
     - 3.8e-04
     - 99.0
     - 1.72
     - 9.7e-03
     - 13.3
   * - drive_kgb_cdyn
     - ff_100C
     - 1.28
     - 6.7e-03
     - 100.0
     - 66.0
     - 0.749
     - 20.1
   * - drive_kgb_cdyn
     - fs
     - 2.89
     - 4.1e-04
     - 100.0
     - 1.70
     - 6.4e-03
     - 17.3
   * - drive_kgb_cdyn
     - sf
     - 2.17
     - 5.9e-05
     - 100.0
     - 0.201
     - 0.011
     - 17.0
   * - drive_kgb_only
     - tt
     - 2.38
     - 3.0e-05
     - 100.0
     - 0.229
     - 1.36
     - 17.2
   * - drive_kgb_only
     - ss
     - 3.02 *
     - 3.6e-04
     - 95.3
     - 1.72
     - 0.223
     - 13.3
   * - drive_kgb_only
     - ff_100C
     - 1.09
     - 5.9e-03
     - 100
     - 66.0
     - 590 *
     - 20.1
   * - drive_kgb_only
     - fs
     - 2.63
     - 2.8e-04
     - 100.0
     - 1.70
     - 11.4
     - 17.3
   * - drive_kgb_only
     - sf
     - 2.58
     - 1.3e-06
     - 100.0
     - 0.201
     - 0.157
     - 17.0
   * - drive_vpwr
     - tt
     - 2.35
     - 3.1e-05
     - 100.0
     - 27.4
     - 8.3e-03
     - 17.3
   * - drive_vpwr
     - ss
     - 2.96
     - 3.6e-04
     - 99.2
     - 2.83
     - 0.010
     - 13.3
   * - drive_vpwr
     - ff_100C
     - 1.10
     - 5.9e-03
     - 100
     - 7279 *
     - 0.789
     - 49.0
   * - drive_vpwr
     - fs
     - 2.25
     - 2.8e-04
     - 100.0
     - 376 *
     - 7.4e-03
     - 18.8
   * - drive_vpwr
     - sf
     - 2.55
     - 1.3e-06
     - 100.0
     - 1.85
     - 0.014
     - 17.0
   * - drive_dyn
     - tt
     - 2.10
     - 2.7e-05
     - 100.0
     - 0.233
     - 8.3e-03
     - 17.2
   * - drive_dyn
     - ss
     - 2.66
     - 3.5e-04
     - 99.7
     - 1.72
     - 0.010
     - 13.3
   * - drive_dyn
     - ff_100C
     - 1.04
     - 5.9e-03
     - 100
     - 66.1
     - 0.789
     - 20.1
   * - drive_dyn
     - fs
     - 1.99
     - 2.8e-04
     - 100.0
     - 1.70
     - 7.4e-03
     - 17.3
   * - drive_dyn
     - sf
     - 2.25
     - 2.5e-06
     - 100.0
     - 0.205
     - 0.014
     - 17.0
   * - drive_dyn_cdyn
     - tt
     - 1.80
     - 2.4e-05
     - 100.0
     - 0.233
     - 8.3e-03
     - 17.2
   * - drive_dyn_cdyn
     - ss
     - 2.50
     - 3.5e-04
     - 99.6
     - 1.72
     - 0.010
     - 13.3
   * - drive_dyn_cdyn
     - ff_100C
     - 1.13
     - 5.9e-03
     - 100
     - 66.1
     - 0.789
     - 20.1
   * - drive_dyn_cdyn
     - fs
     - 2.38
     - 2.8e-04
     - 100.0
     - 1.70
     - 7.4e-03
     - 17.3
   * - drive_dyn_cdyn
     - sf
     - 1.83
     - 1.3e-06
     - 100.0
     - 0.205
     - 0.014
     - 17.0
   * - drive_shift
     - tt
     - 2.44
     - 3.8e-05
     - 100.0
     - 0.234
     - 0.012
     - 17.2
   * - drive_shift
     - ss
     - 3.13 *
     - 3.7e-04
     - 73.6 *
     - 1.72
     - 0.012
     - 25.8
   * - drive_shift
     - ff_100C
     - 1.11
     - 5.9e-03
     - 100
     - 66.1
     - 0.896
     - 20.1
   * - drive_shift
     - fs
     - 4.12 *
     - 2.8e-04
     - 59.6 *
     - 1.70
     - 0.012
     - 322
   * - drive_shift
     - sf
     - 2.66
     - 1.3e-06
     - 100.0
     - 0.207
     - 0.019
     - 17.0

Two keepers in series meet every limit on the schematic but miss the
delay at fs_025C_1v80 once DYN carries its wiring (5.61 times fd's), and
one keeper never switches X at ss and fs. The conditional keeper of the
plan meets every limit with and without the wiring, but it has two
devices more than three keepers on X and is slower at ss and fs, because
KGB rises only to VREF and leaves MKEEP3 partly on. On KGB alone the
keeper is too strong at ss (3.02 times fd's) and draws 590 nW after an
evaluation at ff_100C_1v95. A KGB inverter on VPWR idles with VREF on its
input and draws 7.3 uW at ff_100C_1v95. The level shifter turns the keeper
off too late, and X reaches 60 % to 74 % of VDD at ss and fs. KGB pulled
up by a PMOS on DYN also meets every limit, with and without the wiring.
It is faster than the library form at every corner on the schematic, and
with the wiring at four corners, 2 % slower at ss. It has two devices more, and it is the alternative
to take up if the equal-delay sizing of plan section 3.4 needs the delay.

The library form therefore departs from the plan's conditional keeper:
its keeper is a conventional feedback keeper on X, made weak enough by
three devices in series.

2.5 Output driver MP
--------------------

MP sets the delay at ss_100C_1v60 and fs_025C_1v80, where DYN falls only
to about FOOT's level, and the static power at ff_100C_1v95, where its
off-current flows into X through MN. The sizes tried are listed below.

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
     - 2.42
     - 2.92
     - 100.0
     - 0.229
     - 0.222
   * - lib
     - ss
     - 2.84
     - 3.30
     - 99.5
     - 1.72
     - 1.71
   * - lib
     - ff_100C
     - 1.19
     - 4.06
     - 100.0
     - 66.0
     - 63.1
   * - lib
     - fs
     - 2.16
     - 3.23
     - 100.0
     - 1.70
     - 1.70
   * - lib
     - sf
     - 2.61
     - 2.40
     - 100.0
     - 0.201
     - 0.135
   * - lib_cdyn
     - tt
     - 2.05
     - 2.92
     - 100.0
     - 0.229
     - 0.222
   * - lib_cdyn
     - ss
     - 2.45
     - 3.30
     - 99.4
     - 1.72
     - 1.71
   * - lib_cdyn
     - ff_100C
     - 1.29
     - 4.06
     - 100.0
     - 66.0
     - 63.1
   * - lib_cdyn
     - fs
     - 2.50
     - 3.23
     - 100.0
     - 1.70
     - 1.70
   * - lib_cdyn
     - sf
     - 2.13
     - 2.40
     - 100.0
     - 0.201
     - 0.135
   * - mp_hvt
     - tt
     - 1.57
     - 6.78
     - 100.0
     - 0.037
     - 0.030
   * - mp_hvt
     - ss
     - 2.16
     - 7.38
     - 100.0
     - 0.314
     - 0.302
   * - mp_hvt
     - ff_100C
     - 0.948
     - 7.42
     - 100
     - 8.97
     - 6.10
   * - mp_hvt
     - fs
     - 1.77
     - 7.39
     - 100.0
     - 0.010
     - 9.3e-03
   * - mp_hvt
     - sf
     - 1.53
     - 5.80
     - 100
     - 0.191
     - 0.125
   * - mp_hvt_cdyn
     - tt
     - 1.99
     - 6.78
     - 100.0
     - 0.037
     - 0.030
   * - mp_hvt_cdyn
     - ss
     - 3.41 *
     - 7.38
     - 95.8
     - 0.314
     - 0.302
   * - mp_hvt_cdyn
     - ff_100C
     - 1.15
     - 7.42
     - 100
     - 8.97
     - 6.10
   * - mp_hvt_cdyn
     - fs
     - 5.19 *
     - 7.39
     - 99.7
     - 0.010
     - 9.3e-03
   * - mp_hvt_cdyn
     - sf
     - 1.80
     - 5.80
     - 100.0
     - 0.191
     - 0.125
   * - mp_hvt_keep2_cdyn
     - tt
     - 2.16
     - 6.60
     - 100
     - 0.037
     - 0.030
   * - mp_hvt_keep2_cdyn
     - ss
     - 282 *
     - 7.13
     - 4.97 *
     - 0.314
     - 0.302
   * - mp_hvt_keep2_cdyn
     - ff_100C
     - 1.14
     - 7.21
     - 100
     - 8.97
     - 6.10
   * - mp_hvt_keep2_cdyn
     - fs
     - 423 *
     - 7.02
     - 2.99 *
     - 0.010
     - 9.3e-03
   * - mp_hvt_keep2_cdyn
     - sf
     - 1.81
     - 5.70
     - 100
     - 0.191
     - 0.125
   * - mp_svt_055
     - tt
     - 2.76
     - 2.42
     - 100.0
     - 0.142
     - 0.135
   * - mp_svt_055
     - ss
     - 3.20 *
     - 2.69
     - 97.0
     - 1.24
     - 1.23
   * - mp_svt_055
     - ff_100C
     - 1.31
     - 3.51
     - 100.0
     - 42.7
     - 39.8
   * - mp_svt_055
     - fs
     - 2.42
     - 2.74
     - 100.0
     - 1.25
     - 1.25
   * - mp_svt_055
     - sf
     - 3.08 *
     - 1.94
     - 99.9
     - 0.195
     - 0.129
   * - mp_svt_084
     - tt
     - 1.94
     - 3.90
     - 100.0
     - 0.415
     - 0.408
   * - mp_svt_084
     - ss
     - 2.31
     - 4.54
     - 100.0
     - 2.54
     - 2.53
   * - mp_svt_084
     - ff_100C
     - 1.03
     - 5.01
     - 100.0
     - 127 *
     - 124 *
   * - mp_svt_084
     - fs
     - 1.80
     - 4.22
     - 100.0
     - 2.37
     - 2.37
   * - mp_svt_084
     - sf
     - 2.00
     - 3.31
     - 100.0
     - 0.225
     - 0.159
   * - mp_lvt
     - tt
     - 1.35
     - 4.29
     - 100.0
     - 5.45
     - 5.44
   * - mp_lvt
     - ss
     - 1.65
     - 4.71
     - 99.9
     - 15.9
     - 15.9
   * - mp_lvt
     - ff_100C
     - 1.05
     - 5.07
     - 100.0
     - 1155 *
     - 1153 *
   * - mp_lvt
     - fs
     - 1.45
     - 5.00
     - 100.0
     - 287 *
     - 287 *
   * - mp_lvt
     - sf
     - 1.41
     - 3.29
     - 100.0
     - 0.232
     - 0.166
   * - mp_lvt_long
     - tt
     - 3.55 *
     - 1.20
     - 98.4
     - 0.162
     - 0.155
   * - mp_lvt_long
     - ss
     - 4.42 *
     - 1.11
     - 58.0 *
     - 0.607
     - 0.595
   * - mp_lvt_long
     - ff_100C
     - 2.30
     - 1.53
     - 99.9
     - 93.3
     - 90.4
   * - mp_lvt_long
     - fs
     - 3.25 *
     - 1.43
     - 98.6
     - 17.3
     - 17.3
   * - mp_lvt_long
     - sf
     - 4.21 *
     - 0.872
     - 95.9
     - 0.189
     - 0.123
   * - mp_header
     - tt
     - 3.50 *
     - 2.1e-03
     - 99.9
     - 1.54
     - 1.53
   * - mp_header
     - ss
     - 4.05 *
     - 0.065
     - 82.1 *
     - 9.77
     - 9.76
   * - mp_header
     - ff_100C
     - 2.18
     - 0.019
     - 100.0
     - 260 *
     - 254 *
   * - mp_header
     - fs
     - 4.00 *
     - 3.9e-03
     - 99.8
     - 17.7
     - 17.7
   * - mp_header
     - sf
     - 3.67 *
     - 1.8e-03
     - 99.9
     - 0.274
     - 0.189

pfet_01v8 of 0.64 um meets every limit with and without the DYN wiring.
pfet_01v8_hvt of 2.00 um leaks only 9.0 nW and is faster on the
schematic, but with 1.79 fF on DYN it misses the delay at ss (3.41 times
fd's) and fs (5.19 times), and with two keepers it does not switch X
there at all. pfet_01v8 of 0.55 um misses the delay at ss and sf, and of
0.84 um leaks 127 nW at ff_100C_1v95. pfet_01v8_lvt of 1.00/0.35 um is
the fastest and leaks 1155 nW at ff_100C_1v95 and 287 nW at fs; at
0.42/0.50 um it misses the delay. An hvt header on KG over an lvt MP,
with VREF at VDD less 0.5 V, misses both. MP stays at the size that meets
the limits, since equal-delay sizing comes later (plan, section 3.4).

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
     - 2.42
     - 2.92
     - 100.0
     - 467
     - 0.229
     - 17.2
   * - lib
     - ss
     - 2.84
     - 3.30
     - 99.5
     - 413
     - 1.72
     - 13.3
   * - lib
     - ff_100C
     - 1.19
     - 4.06
     - 100.0
     - 378
     - 66.0
     - 20.1
   * - lib
     - fs
     - 2.16
     - 3.23
     - 100.0
     - 522
     - 1.70
     - 17.3
   * - lib
     - sf
     - 2.61
     - 2.40
     - 100.0
     - 415
     - 0.201
     - 17.0
   * - lib_cdyn
     - tt
     - 2.05
     - 2.92
     - 100.0
     - 517
     - 0.229
     - 17.2
   * - lib_cdyn
     - ss
     - 2.45
     - 3.30
     - 99.4
     - 500
     - 1.72
     - 13.3
   * - lib_cdyn
     - ff_100C
     - 1.29
     - 4.06
     - 100.0
     - 402
     - 66.0
     - 20.1
   * - lib_cdyn
     - fs
     - 2.50
     - 3.23
     - 100.0
     - 595
     - 1.70
     - 17.3
   * - lib_cdyn
     - sf
     - 2.13
     - 2.40
     - 100.0
     - 459
     - 0.201
     - 17.0
   * - m2_std
     - tt
     - 2.44
     - 2.92
     - 100.0
     - 492
     - 0.229
     - 17.2
   * - m2_std
     - ss
     - 2.87
     - 3.30
     - 99.4
     - 429
     - 1.77
     - 13.3
   * - m2_std
     - ff_100C
     - 1.19
     - 4.06
     - 100.0
     - 452
     - 73.3
     - 20.1
   * - m2_std
     - fs
     - 2.20
     - 3.23
     - 100.0
     - 539
     - 1.70
     - 17.3
   * - m2_std
     - sf
     - 2.61
     - 2.40
     - 100.0
     - 449
     - 0.399
     - 17.0
   * - m2_narrow
     - tt
     - 2.19
     - 2.92
     - 100.0
     - 494
     - 0.231
     - 17.2
   * - m2_narrow
     - ss
     - 2.55
     - 3.30
     - 99.7
     - 443
     - 1.74
     - 13.3
   * - m2_narrow
     - ff_100C
     - 1.17
     - 4.06
     - 100.0
     - 428
     - 68.5
     - 20.1
   * - m2_narrow
     - fs
     - 2.04
     - 3.23
     - 100.0
     - 562
     - 1.70
     - 17.3
   * - m2_narrow
     - sf
     - 2.36
     - 2.40
     - 100.0
     - 438
     - 0.238
     - 17.0
   * - m2_narrow_cdyn
     - tt
     - 2.18
     - 2.92
     - 100.0
     - 567
     - 0.231
     - 17.2
   * - m2_narrow_cdyn
     - ss
     - 2.73
     - 3.30
     - 97.8
     - 569
     - 1.74
     - 13.3
   * - m2_narrow_cdyn
     - ff_100C
     - 1.35
     - 4.06
     - 100.0
     - 457
     - 68.5
     - 20.1
   * - m2_narrow_cdyn
     - fs
     - 3.20 *
     - 3.23
     - 99.9
     - 674
     - 1.70
     - 17.3
   * - m2_narrow_cdyn
     - sf
     - 2.28
     - 2.40
     - 100.0
     - 496
     - 0.238
     - 17.0
   * - m3_narrow
     - tt
     - 2.10
     - 2.91
     - 100.0
     - 501
     - 0.213
     - 17.2
   * - m3_narrow
     - ss
     - 2.47
     - 3.29
     - 99.6
     - 475
     - 1.59
     - 13.3
   * - m3_narrow
     - ff_100C
     - 1.19
     - 4.06
     - 100.0
     - 383
     - 61.3
     - 20.1
   * - m3_narrow
     - fs
     - 2.11
     - 3.22
     - 100.0
     - 569
     - 1.69
     - 17.3
   * - m3_narrow
     - sf
     - 2.24
     - 2.40
     - 100.0
     - 442
     - 0.115
     - 17.0
   * - m3_narrow_cdyn
     - tt
     - 2.28
     - 2.91
     - 100.0
     - 525
     - 0.213
     - 17.2
   * - m3_narrow_cdyn
     - ss
     - 3.19 *
     - 3.29
     - 95.0
     - 562
     - 1.59
     - 13.3
   * - m3_narrow_cdyn
     - ff_100C
     - 1.36
     - 4.06
     - 100.0
     - 396
     - 61.3
     - 20.1
   * - m3_narrow_cdyn
     - fs
     - 4.21 *
     - 3.22
     - 99.8
     - 638
     - 1.69
     - 17.3
   * - m3_narrow_cdyn
     - sf
     - 2.32
     - 2.40
     - 100.0
     - 463
     - 0.115
     - 17.0
   * - m3_std
     - tt
     - 3.79 *
     - 2.92
     - 99.9
     - 487
     - 0.199
     - 17.2
   * - m3_std
     - ss
     - 4.18 *
     - 3.30
     - 73.5 *
     - 570
     - 1.47
     - 13.3
   * - m3_std
     - ff_100C
     - 1.67
     - 4.05
     - 100.0
     - 371
     - 57.9
     - 20.1
   * - m3_std
     - fs
     - 3.09 *
     - 3.23
     - 100.0
     - 552
     - 1.69
     - 17.3
   * - m3_std
     - sf
     - 5.05 *
     - 2.40
     - 99.7
     - 429
     - 0.026
     - 17.0
   * - m5_small
     - tt
     - 2.40
     - 9.04
     - 100.0
     - 465
     - 0.229
     - 13.6
   * - m5_small
     - ss
     - 2.83
     - 12.3 *
     - 99.6
     - 411
     - 1.72
     - 10.6
   * - m5_small
     - ff_100C
     - 1.17
     - 11.3 *
     - 100.0
     - 377
     - 66.0
     - 15.7
   * - m5_small
     - fs
     - 2.14
     - 12.4 *
     - 100.0
     - 519
     - 1.70
     - 13.6
   * - m5_small
     - sf
     - 2.60
     - 6.40
     - 100.0
     - 414
     - 0.201
     - 13.4
   * - m5_mid
     - tt
     - 2.41
     - 4.40
     - 100.0
     - 466
     - 0.229
     - 15.4
   * - m5_mid
     - ss
     - 2.83
     - 5.08
     - 99.5
     - 412
     - 1.72
     - 12.0
   * - m5_mid
     - ff_100C
     - 1.18
     - 5.99
     - 100.0
     - 378
     - 66.0
     - 17.9
   * - m5_mid
     - fs
     - 2.15
     - 5.05
     - 100.0
     - 520
     - 1.70
     - 15.5
   * - m5_mid
     - sf
     - 2.61
     - 3.52
     - 100.0
     - 415
     - 0.201
     - 15.2

M2 of 1.00 um and M3 of 4.00 um are faster on the schematic, but with the
DYN wiring each misses the delay at fs (3.20 and 4.21 times fd's), and M3
also at ss. M5 of 0.84 um also meets every limit, with x_prehigh_pct up
to 6.0 % and 10 % less clock energy. 1.26 um is kept for margin against
MP, which the equal-delay sizing will change (plan, section 3.2).

2.7 VREF rule
-------------

VREF feeds the NOR, so it sets both how far FOOT must rise to pull KG
down and how hard MN holds X. The library form was run at the values
below, and at the tracking rule 0.6 VDD (1.08 V, 0.96 V, 1.17 V, 1.08 V
and 1.08 V).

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
     - 1.66
     - 100 *
     - 1.66 *
     - 82.3
     - 0.206
   * - lib_v07
     - ss
     - 1.59
     - 0.018
     - 1.66 *
     - 101
     - 1.52
   * - lib_v07
     - ff_100C
     - 1.09
     - 100 *
     - 1.66 *
     - 80.0
     - 59.6
   * - lib_v07
     - fs
     - 1.56
     - 0.064
     - 1.66 *
     - 86.2
     - 1.69
   * - lib_v07
     - sf
     - 1.86
     - 20.9 *
     - 1.67 *
     - 80.7
     - 0.055
   * - lib_v08
     - tt
     - 1.72
     - 4.1e-03
     - 1.67 *
     - 85.5
     - 0.209
   * - lib_v08
     - ss
     - 1.78
     - 0.015
     - 1.66 *
     - 99.6
     - 1.55
   * - lib_v08
     - ff_100C
     - 1.08
     - 0.035
     - 0.480
     - 85.0
     - 60.4
   * - lib_v08
     - fs
     - 1.60
     - 7.4e-03
     - 1.66 *
     - 89.1
     - 1.69
   * - lib_v08
     - sf
     - 1.93
     - 20.9 *
     - 0.761 *
     - 83.9
     - 0.083
   * - lib_v09
     - tt
     - 1.87
     - 8.6e-03
     - 0.500 *
     - 88.5
     - 0.212
   * - lib_v09
     - ss
     - 2.09
     - 3.1e-03
     - 0.735 *
     - 96.7
     - 1.58
   * - lib_v09
     - ff_100C
     - 1.10
     - 0.014
     - 0.167
     - 89.6
     - 61.4
   * - lib_v09
     - fs
     - 1.74
     - 2.5e-03
     - 1.52 *
     - 91.2
     - 1.69
   * - lib_v09
     - sf
     - 2.06
     - 0.104
     - 0.239
     - 86.7
     - 0.104
   * - lib_v10
     - tt
     - 2.07
     - 1.3e-03
     - 0.172
     - 90.9
     - 0.217
   * - lib_v10
     - ss
     - 2.38
     - 6.3e-04
     - 0.221
     - 99.8
     - 1.62
   * - lib_v10
     - ff_100C
     - 1.12
     - 0.010
     - 0.091
     - 92.9
     - 62.6
   * - lib_v10
     - fs
     - 1.90
     - 3.0e-03
     - 0.336
     - 93.0
     - 1.70
   * - lib_v10
     - sf
     - 2.23
     - 3.4e-03
     - 0.107
     - 89.4
     - 0.130
   * - lib_v11
     - tt
     - 2.25
     - 2.2e-04
     - 0.087
     - 93.1
     - 0.222
   * - lib_v11
     - ss
     - 2.62
     - 6.8e-04
     - 0.123
     - 100
     - 1.67
   * - lib_v11
     - ff_100C
     - 1.15
     - 8.4e-03
     - 0.050
     - 95.2
     - 64.1
   * - lib_v11
     - fs
     - 2.04
     - 8.5e-04
     - 0.149
     - 94.2
     - 1.70
   * - lib_v11
     - sf
     - 2.42
     - 6.4e-04
     - 0.048
     - 92.0
     - 0.162
   * - lib
     - tt
     - 2.42
     - 1.5e-04
     - 0.041
     - 94.6
     - 0.229
   * - lib
     - ss
     - 2.84
     - 3.5e-04
     - 0.087
     - 100
     - 1.72
   * - lib
     - ff_100C
     - 1.19
     - 7.2e-03
     - 0
     - 96.7
     - 66.0
   * - lib
     - fs
     - 2.16
     - 3.9e-04
     - 0.089
     - 95.1
     - 1.70
   * - lib
     - sf
     - 2.61
     - 3.5e-04
     - 0
     - 94.2
     - 0.201
   * - lib_v13
     - tt
     - 2.58
     - 1.2e-04
     - 0
     - 95.6
     - 0.238
   * - lib_v13
     - ss
     - 3.14 *
     - 3.0e-04
     - 0.065
     - 100
     - 1.79
   * - lib_v13
     - ff_100C
     - 1.24
     - 6.4e-03
     - 0
     - 97.6
     - 68.4
   * - lib_v13
     - fs
     - 2.30
     - 2.8e-04
     - 0.051
     - 95.8
     - 1.70
   * - lib_v13
     - sf
     - 2.80
     - 3.1e-04
     - 0
     - 95.6
     - 0.250
   * - lib_v14
     - tt
     - 2.76
     - 1.2e-04
     - 0
     - 96.3
     - 0.248
   * - lib_v14
     - ss
     - 3.60 *
     - 2.6e-04
     - 0.042
     - 100
     - 1.86
   * - lib_v14
     - ff_100C
     - 1.31
     - 5.9e-03
     - 0
     - 98.2
     - 71.4
   * - lib_v14
     - fs
     - 2.47
     - 2.4e-04
     - 0
     - 96.3
     - 1.70
   * - lib_v14
     - sf
     - 3.01 *
     - 3.0e-04
     - 0
     - 96.6
     - 0.311
   * - lib_v06vdd
     - tt
     - 2.22
     - 2.2e-04
     - 0.098
     - 92.7
     - 0.221
   * - lib_v06vdd
     - ss
     - 2.27
     - 8.0e-04
     - 0.328
     - 98.5
     - 1.60
   * - lib_v06vdd
     - ff_100C
     - 1.18
     - 7.5e-03
     - 0
     - 96.3
     - 65.4
   * - lib_v06vdd
     - fs
     - 2.01
     - 1.1e-03
     - 0.169
     - 94.0
     - 1.70
   * - lib_v06vdd
     - sf
     - 2.38
     - 1.2e-03
     - 0.060
     - 91.5
     - 0.155

Below 1.0 V MN's gate drive is too weak and x_kick_ns fails, at 0.9 V at
tt, ss and fs, and at 0.7 V the hold fails as well. Above 1.2 V the NOR's
trip point rises and the delay at ss_100C_1v60 passes three times fd's
(3.14 times at 1.3 V), and at 1.4 V also at sf. The window is therefore
1.0 V to 1.2 V at every corner in steps of 0.1 V, with its lower edge
between 0.9 V and 1.0 V and its upper one between 1.2 V and 1.3 V.

The rule is one value, 1.1 V, at every corner. It lies 0.1 V inside each
end of the window and 0.2 V from each failing step. With 1.79 fF on DYN it
meets every limit too (section 2.2). The tracking rule 0.6 VDD also meets
every limit, but its 0.96 V at ss_100C_1v60 sits only 0.06 V above the
failing 0.9 V step.
The VREF generator, a later cell, therefore needs a fixed value of 1.1 V
within plus or minus 0.1 V.

2.8 Keeper faults and bounds
----------------------------

The faults of plan section 10 were planted in design form in the library
schematic, at VREF 1.2 V, each gate tied to the rail that turns its
device off: MN's gate cut (cut_mn), the DYN keeper's gates cut
(cut_keeper), the diode footer's gate-drain tie opened (cut_m2, M2's gate
on VGND), and VREF moved onto VPWR (vref_vpwr). Their figures are listed
below.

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
     - 2.42
     - 1.5e-04
     - 100.0
     - 467
     - 0.041
     - 0.229
   * - lib
     - ss
     - 2.84
     - 3.5e-04
     - 99.5
     - 413
     - 0.087
     - 1.72
   * - lib
     - ff_100C
     - 1.19
     - 7.2e-03
     - 100.0
     - 378
     - 0
     - 66.0
   * - lib
     - fs
     - 2.16
     - 3.9e-04
     - 100.0
     - 522
     - 0.089
     - 1.70
   * - lib
     - sf
     - 2.61
     - 3.5e-04
     - 100.0
     - 415
     - 0
     - 0.201
   * - cut_mn
     - tt
     - 1.64
     - 100 *
     - 100.0
     - 439
     - 1.66 *
     - 0.013
   * - cut_mn
     - ss
     - 1.47
     - 100 *
     - 100.0
     - 358
     - 1.66 *
     - 8.9e-03
   * - cut_mn
     - ff_100C
     - 1.14
     - 100 *
     - 100.0
     - 382
     - 1.66 *
     - 0.705
   * - cut_mn
     - fs
     - 1.51
     - 100 *
     - 100.0
     - 492
     - 1.66 *
     - 3.8e-03
   * - cut_mn
     - sf
     - 1.85
     - 19.2 *
     - 100.0
     - 398
     - 1.66 *
     - 5.12
   * - cut_keeper
     - tt
     - 7.14 *
     - 100 *
     - 91.0
     - 382
     - 0.065
     - 1.21
   * - cut_keeper
     - ss
     - 4.53 *
     - 104 *
     - 61.4 *
     - 335
     - 0.104
     - 55.6
   * - cut_keeper
     - ff_100C
     - 1.27
     - 100 *
     - 100
     - 236
     - 0.037
     - 0.705
   * - cut_keeper
     - fs
     - 2.94
     - 100 *
     - 100
     - 238
     - 0.110
     - 2.34
   * - cut_keeper
     - sf
     - 7.66 *
     - 100 *
     - 76.2 *
     - 353
     - 0.011
     - 16820 *
   * - cut_m2
     - tt
     - 2.20
     - 1.4e-04
     - 100.0
     - 514
     - 0.041
     - 0.230
   * - cut_m2
     - ss
     - 2.57
     - 3.5e-04
     - 99.6
     - 454
     - 0.087
     - 1.72
   * - cut_m2
     - ff_100C
     - 1.17
     - 7.2e-03
     - 100.0
     - 510
     - 0
     - 67.1
   * - cut_m2
     - fs
     - 2.05
     - 3.9e-04
     - 100.0
     - 574
     - 0.089
     - 1.70
   * - cut_m2
     - sf
     - 2.36
     - 3.4e-04
     - 100.0
     - 468
     - 0
     - 0.234
   * - vref_vpwr
     - tt
     - 4.24 *
     - 1.0e-04
     - 99.9
     - 474
     - 0
     - 0.321
   * - vref_vpwr
     - ss
     - 390 *
     - 2.2e-04
     - 30.4 *
     - 603
     - 0
     - 2.04
   * - vref_vpwr
     - ff_100C
     - 2.69
     - 4.5e-03
     - 100.0
     - 344
     - 0
     - 106 *
   * - vref_vpwr
     - fs
     - 3.73 *
     - 1.7e-04
     - 99.9
     - 547
     - 0
     - 1.71
   * - vref_vpwr
     - sf
     - 5.00 *
     - 2.6e-04
     - 99.7
     - 416
     - 0
     - 0.724

With the DYN keeper holding DYN, MP stays off in a hold and MN only has to
sink MP's off-current. Cutting MN still fails hold_x_pct here, at 100 %
of VDD at four corners and 19 % at sf, because pfet_01v8's off-current
lifts X within the 1 ms. The kick separates a working MN from a cut one
by itself at every corner: a working MN reads 0 ns to 0.34 ns over the
VREF window and 0.05 ns to 0.15 ns at 1.1 V, and a cut one 1.66 ns, the
whole time left after the kick. The bound is set at 0.5 ns, 1.5 times the
worst working value and 3.3 times under the cut one. The kick puts 5.4 fC
on X at tt (3 fF times VDD). It lifts X to 9 % to 23 % of VDD with MN
working and to 25 % to 27 % with MN cut, and KG stays at 93 % of its
level or more, so the NOR does not trip.

Cutting the DYN keeper's gates gives hold_x_pct of 100 % at every corner.

Opening the diode footer's tie leaves FOOT charged through the legs
alone, and with the weak keeper the cell still evaluates and meets every
limit. DYN ends 41 mV to 132 mV higher than in the library form at the
same corner (454 mV to 574 mV against 378 mV to 522 mV), but the library
form itself spans 378 mV to 598 mV over the five corners with and
without the DYN wiring. No single dyn_low_mv window therefore holds the
form and catches the fault, and the fault is a design finding that stays
listed in signoff/pending until a row catches it.

VREF on VPWR fails the delay at tt, ss, fs and sf (4.24 times fd's at tt,
and at ss X reaches only 30 % of VDD), and leak_eval_nw at ff_100C_1v95
(106 nW).

The ratio of 390 at ss in the table above is that of run S2, whose delay
measure had no end and read X's crossing in a later cycle, 121 ns on.
Each delay measure now ends with its own evaluation, and an evaluation in
which X never crosses prints the time to the window's end as a bound
(design review table, section 13, finding 18). Run S3, the same variant
at ss_100C_1v60 with that bench (``tclsh bench/dfd_study.tcl -jobs 1
-only vref_vpwr -corners ss_100C_1v60``), reads 1689 ps, 5.42 times
fd_or8's, with x_high_pct 30.4 %, and no UNA up to VDD (a difference of
-67.8 mV there).

2.9 Not covered
---------------

The study ran five corners on schematics, with 1.79 fF on DYN in the
variants that carry it. tt_110C_1v80, ff_n40C_1v95, mismatch, the drawn
cell's parasitics beyond DYN, and the 16-input form were not run. Input
edges slower than 50 ps were not run on the chosen form. The delay limit
of three times fd's stands in for t_eq, which step 8 of the plan sets.
The keeper's strength was set for the hold of 20 % of VDD over 1 ms, and
higher hold levels were not run on the chosen form. Runs made while the
variants list was written are not quoted.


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
     - ``make study`` (bench/dfd_study.tcl, eight sessions at once): the
       variants of bench/dfd_variants.tcl but lib_cdyn_v11 and the last
       group, 43 in all, and ivdo__fd_or8_1, at tt_025C_1v80, ss_100C_1v60,
       ff_100C_1v95, fs_025C_1v80 and sf_025C_1v80. Its table is
       doc/dfd_study_S1.txt, and the per-input values stay in each run's
       values.txt under build/study.
   * - S2
     - ``tclsh bench/dfd_study.tcl -out build/study2 -only
       lib_cdyn_v11,m2_narrow_cdyn,m3_narrow_cdyn,drive_dyn_cdyn`` at the
       same five corners. Its table is doc/dfd_study_S2.txt.
   * - S3
     - ``tclsh bench/dfd_study.tcl -out DIR -jobs 1 -only vref_vpwr
       -corners ss_100C_1v60`` on 2026-12-20, with the bench of the step
       that drew ivdo__dfd_or8_1 (section 2.8)
