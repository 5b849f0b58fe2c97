* ==========================================================================
*  dfd_or8_sketch.spice -- dfd OR8 schematic sketches for review runs
* ==========================================================================
* Device names as in the paper's dfd circuit. Widths in um, every L 0.15.
*
*   device          w
*   legs            0.42
*   M2              1.00
*   M3              0.84
*   MP              2.00
*   MPre            0.42
*   M1              0.42
*   M4              0.42
*   MN              mn, 0.42 by default
*   M5              m5, 0.42 by default
*   clock inverter  0.42 N, 0.84 P

* ------------------------------------------------------------------------
*  VREF inverter M3/M4 on FOOT drives KG
* ------------------------------------------------------------------------
.subckt dfd_or8_sketch A0 A1 A2 A3 A4 A5 A6 A7 CLK VREF VGND VNB VPB VPWR X
+ params: mn=0.42 m5=0.42
* clock inverter
XMCKP  CLKB  CLK   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15
XMCKN  CLKB  CLK   VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
* precharge and legs
XMPRE  DYN   CLK   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15
XML0   DYN   A0    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML1   DYN   A1    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML2   DYN   A2    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML3   DYN   A3    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML4   DYN   A4    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML5   DYN   A5    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML6   DYN   A6    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML7   DYN   A7    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
* diode footer and foot discharge
XM2    FOOT  FOOT  VGND  VNB  sky130_fd_pr__nfet_01v8      w=1.00  l=0.15
XM1    FOOT  CLKB  VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
* VREF inverter
XM4    KG    FOOT  VREF  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15
XM3    KG    FOOT  VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15
* output
XMP    X     DYN   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=2.00  l=0.15
XMN    X     KG    VGND  VNB  sky130_fd_pr__nfet_01v8      w={mn}  l=0.15
XM5    X     CLKB  VGND  VNB  sky130_fd_pr__nfet_01v8      w={m5}  l=0.15
.ends dfd_or8_sketch

* ------------------------------------------------------------------------
*  VREF-supplied NOR of FOOT and X drives KG
* ------------------------------------------------------------------------
* The two series PMOS are 0.84 um each, so the pull-up matches M4 above.
.subckt dfd_or8_nor_sketch A0 A1 A2 A3 A4 A5 A6 A7 CLK VREF VGND VNB VPB VPWR X
+ params: mn=0.42 m5=0.42
* clock inverter
XMCKP  CLKB  CLK   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15
XMCKN  CLKB  CLK   VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
* precharge and legs
XMPRE  DYN   CLK   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15
XML0   DYN   A0    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML1   DYN   A1    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML2   DYN   A2    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML3   DYN   A3    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML4   DYN   A4    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML5   DYN   A5    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML6   DYN   A6    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XML7   DYN   A7    FOOT  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
* diode footer and foot discharge
XM2    FOOT  FOOT  VGND  VNB  sky130_fd_pr__nfet_01v8      w=1.00  l=0.15
XM1    FOOT  CLKB  VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
* VREF NOR
XM4X   KGX   X     VREF  VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15
XM4    KG    FOOT  KGX   VPB  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15
XM3    KG    FOOT  VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15
XM3X   KG    X     VGND  VNB  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
* output
XMP    X     DYN   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  w=2.00  l=0.15
XMN    X     KG    VGND  VNB  sky130_fd_pr__nfet_01v8      w={mn}  l=0.15
XM5    X     CLKB  VGND  VNB  sky130_fd_pr__nfet_01v8      w={m5}  l=0.15
.ends dfd_or8_nor_sketch
