* char_stuck_cell.spice -- deliberate test case: ivdo__fd_or8_1's ports
* with X tied to VGND, so that no delay measure can succeed
.subckt ivdo__fd_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
RX    X    VGND  1k
RDYN  dyn  VPWR  1k
.ends ivdo__fd_or8_1
