* ==========================================================================
*  dfd_unlabelled_kg.spice -- dfd cell whose extraction left KG unnamed
* ==========================================================================
* DYN is named and KG is not, as an extraction names a net left unlabelled
* in the layout; KG stands only in another subcircuit of the file.

.subckt ivdo__dfd_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR VREF X
X0 VPWR CLK DYN VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 X a_120_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 DYN VGND 1.79e-15
.ends ivdo__dfd_or8_1

.subckt ivdo_other A KG
R1 A KG 1k
.ends ivdo_other
