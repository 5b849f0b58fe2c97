* ==========================================================================
*  ccd_or8_sketch.spice -- ccd OR8 schematic sketch for review runs
* ==========================================================================
* Widths in um, every L 0.15 unless stated.
*
*   device          w      set by
*   legs            0.42   minimum
*   MEval           0.42   minimum
*   M1              0.42   minimum
*   MPd             0.42   minimum
*   precharge       0.42   minimum
*   M2              0.42 times the mirror ratio
*   keeper          0.42   L 0.30, as the fd_or8 keeper
*   inverter        0.42 N, 0.84 P, as the fd_or8 inverter
*   clock inverter  0.42 N, 0.84 P

* ------------------------------------------------------------------------
*  first stage, mirror input
* ------------------------------------------------------------------------
.subckt ccd_sense A0 A1 A2 A3 A4 A5 A6 A7 CLKB SA VGND VNB VPB VPWR
XMEVAL  TOP  CLKB  VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15
XML0    TOP  A0    SA    VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML1    TOP  A1    SA    VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML2    TOP  A2    SA    VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML3    TOP  A3    SA    VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML4    TOP  A4    SA    VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML5    TOP  A5    SA    VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML6    TOP  A6    SA    VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML7    TOP  A7    SA    VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XM1     SA   SA    VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XMPD    SA   CLKB  VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
.ends ccd_sense

* ------------------------------------------------------------------------
*  whole cell
* ------------------------------------------------------------------------
.subckt ccd_or8_sketch A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
+ params: m2=1.68
* clock inverter
XMCKP   CLKB  CLK   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15
XMCKN   CLKB  CLK   VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
* first stage
XSENSE  A0 A1 A2 A3 A4 A5 A6 A7 CLKB SA VGND VNB VPB VPWR ccd_sense
* second stage
XMPRE   DYN   CLK   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15
XM2     DYN   SA    VGND  VNB  sky130_fd_pr__nfet_01v8      w={m2}  l=0.15
XMKEEP  DYN   X     VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.30
XMINVN  X     DYN   VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XMINVP  X     DYN   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15
.ends ccd_or8_sketch
