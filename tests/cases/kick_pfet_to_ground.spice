* ==========================================================================
*  kick_pfet_to_ground.spice -- dfd cell with a pfet from X to VGND
* ==========================================================================
.subckt ivdo__dfd_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR VREF X
XMN   X     KG    VGND  VNB  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMPD  VGND  KG    X     VPB  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP   X     DYN   VPWR  VPB  sky130_fd_pr__pfet_01v8     w=0.64 l=0.15
.ends ivdo__dfd_or8_1
