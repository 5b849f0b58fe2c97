* ==========================================================================
*  xcheck_case4_mirror_dcsweep.spice -- ccd ratio-4 margin swept inside the cell
* ==========================================================================
* The sketch of case4_ccd_mirror.spice. Here the currents are read from M2
* and the keeper inside the evaluating cell, with DYN swept by a source and
* X held at VGND, at the threshold where the cell's inverter gives X = DYN
* in a second sweep. A transient reading at the moment DYN falls through
* that threshold is printed beside it.

.include ccd_or8_sketch.spice
.csparam vdd = {vdd}

* ------------------------------------------------------------------------
*  DC sweeps in evaluation, A0 high, ratio 4
* ------------------------------------------------------------------------
VPWR   vpwr  0  {vdd}
VHI    hi    0  {vdd}
VCLKH  clkh  0  {vdd}

* DYN swept, X held at VGND so the keeper's gate is low
XCM   hi 0 0 0 0 0 0 0 clkh 0 0 vpwr vpwr xcm  ccd_or8_sketch  m2=1.680
VDM   xcm.dyn  0  0.9
VXM   xcm      0  0

* DYN swept, X free with its load, for the inverter threshold
XCT   hi 0 0 0 0 0 0 0 clkh 0 0 vpwr vpwr xct  ccd_or8_sketch  m2=1.680
CLT   xct  0  5f
VDT   xct.dyn  0  0.9

.save v(xct) v(xct.dyn) v(xcm.sa) v(xcm.dyn)
.save @m.xcm.xm2.msky130_fd_pr__nfet_01v8[id] @m.xcm.xmkeep.msky130_fd_pr__pfet_01v8_hvt[id]

* ------------------------------------------------------------------------
*  evaluation transient, as in case4_ccd_mirror.spice
* ------------------------------------------------------------------------
VCLK  clk  0  pwl(0 0  1n    0  1.0833n {vdd})
VA0   a0   0  pwl(0 0  1.5n  0  1.5833n {vdd})
XC4p0  a0 0 0 0 0 0 0 0 clk 0 0 vpwr vpwr x4p0  ccd_or8_sketch  m2=1.680
CL4p0  x4p0  0  5f
.save v(a0) v(x4p0) v(xc4p0.dyn) v(xc4p0.sa)
.save @m.xc4p0.xm2.msky130_fd_pr__nfet_01v8[id] @m.xc4p0.xmkeep.msky130_fd_pr__pfet_01v8_hvt[id]

.control
* threshold, X = DYN on the loaded cell's transfer curve
dc vdt 0 $&vdd 0.1m
let diff = v(xct) - v(xct.dyn)
meas dc v_trip when diff=0
let inv_trip_mv = 1000*v_trip
set trip_s = "$&v_trip"
echo "inv_trip_mv = $&inv_trip_mv"

* currents at that DYN, keeper's gate at VGND
dc vdm 0 $&vdd 0.1m
let i2 = @m.xcm.xm2.msky130_fd_pr__nfet_01v8[id]
let ik = @m.xcm.xmkeep.msky130_fd_pr__pfet_01v8_hvt[id]
meas dc i2t find i2 at=$trip_s
meas dc ikt find ik at=$trip_s
meas dc sat find v(xcm.sa) at=$trip_s
let m2_ua = 1e6*i2t
let keeper_ua = 1e6*ikt
let sa_mv = 1000*sat
let mirror_margin = i2t/ikt
echo "sa_in_cell_mv = $&sa_mv"
echo "ratio4p0_m2_ua = $&m2_ua"
echo "keeper_ua = $&keeper_ua"
echo "ratio4p0_mirror_margin = $&mirror_margin"

* transient, currents when DYN first falls through the threshold
tran 1p 6n 0 1p
meas tran t_cross when v(xc4p0.dyn)=$trip_s fall=1
let i2x = @m.xc4p0.xm2.msky130_fd_pr__nfet_01v8[id]
let ikx = @m.xc4p0.xmkeep.msky130_fd_pr__pfet_01v8_hvt[id]
meas tran i2c find i2x at=$&t_cross
meas tran ikc find ikx at=$&t_cross
meas tran xc find v(x4p0) at=$&t_cross
meas tran sac find v(xc4p0.sa) at=$&t_cross
let tran_m2_ua = 1e6*i2c
let tran_keeper_ua = 1e6*ikc
let tran_x_mv = 1000*xc
let tran_sa_mv = 1000*sac
let tran_margin = i2c/ikc
echo "tran_m2_ua = $&tran_m2_ua"
echo "tran_keeper_ua = $&tran_keeper_ua"
echo "tran_x_mv = $&tran_x_mv"
echo "tran_sa_mv = $&tran_sa_mv"
echo "tran_current_ratio = $&tran_margin"
.endc
