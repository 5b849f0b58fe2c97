* ==========================================================================
*  dfd_extracted_labels.spice -- dfd cell as an extraction writes it
* ==========================================================================
* Net names in lower case, a device line continued on a + line, and the
* labelled KG only in a capacitor line.

.subckt ivdo__dfd_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR
+ VREF X
X0 VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8_hvt
+ ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
Cw0 kg VGND 2.1e-16
.ends
