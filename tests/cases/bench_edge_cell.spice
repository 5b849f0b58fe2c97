* bench_edge_cell.spice -- deliberate test case: ivdo__dfd_or8_1's ports
* and probed nets and a clkbuf_4 of the kit's ports, resistors only, with
* an instance of a subcircuit that no file defines, so that ngspice stops
* on loading the deck the bench wrote
.subckt ivdo__dfd_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR VREF X
RDYN  DYN  VPWR  1k
RKG   KG   VGND  1k
RX    X    VGND  1k
XNONE X    VGND  ivdo_no_such_cell
.ends ivdo__dfd_or8_1

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
RA    A    X     1k
.ends sky130_fd_sc_hd__clkbuf_4
