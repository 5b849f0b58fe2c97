* ==========================================================================
*  review_two_keepers.spice -- fd_or8 netlist with its keeper twice
* ==========================================================================

.subckt ivdo__fd_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMPRE    DYN   CLK   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMKEEP   DYN   X     VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XMLEG0   DYN   A0    FOOT  VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMFOOT   FOOT  CLK   VGND  VNB  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15
XMINVN   X     DYN   VGND  VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMINVP   X     DYN   VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMKEEP   DYN   X     VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
.ends ivdo__fd_or8_1
