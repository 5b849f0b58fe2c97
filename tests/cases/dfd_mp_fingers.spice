* dfd_mp_fingers.spice -- deliberate test case: ivdo__dfd_or8_1's ports
* with MP drawn as two fingers, nf=2, which the stuck bench does not read
.subckt ivdo__dfd_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR VREF X
XMP  X    DYN  VPWR  VPB  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=2
RKG  KG   VGND 1k
.ends ivdo__dfd_or8_1
