* ==========================================================================
*  case4_ccd_mirror.spice -- ccd mirror current against keeper
* ==========================================================================
* 5 fF load. The margin is M2's current over the keeper's with one leg on
* and DYN forced to the inverter's switching threshold. The keeper's gate
* is held at VGND, its state before X moves. The margin with the gate at
* the threshold as well is printed beside it.

.include ccd_or8_sketch.spice
.csparam vdd = {vdd}

* ------------------------------------------------------------------------
*  margin at DC
* ------------------------------------------------------------------------
VPWR   vpwr   0  {vdd}
VCLKB  clkb   0  0
VHI    hi     0  {vdd}

* sense node with A0 on, evaluation
XSADC  hi 0 0 0 0 0 0 0 clkb sa 0 0 vpwr vpwr ccd_sense

* switching threshold of the output inverter
XTRIPN  vm  vm  0     0     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XTRIPP  vm  vm  vpwr  vpwr  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15

* keeper, gate at VGND and at the threshold
EKON    dkon   0  vm  0  1
EKVM    dkvm   0  vm  0  1
XKON    dkon   0   vpwr  vpwr  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.30
XKVM    dkvm   vm  vpwr  vpwr  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.30

* M2 at each ratio, drain at the threshold
E4p0   d4p0   0  vm  0  1
E3p5   d3p5   0  vm  0  1
E3p2   d3p2   0  vm  0  1
E3p15  d3p15  0  vm  0  1
E3p1   d3p1   0  vm  0  1
E3p0   d3p0   0  vm  0  1
E2p0   d2p0   0  vm  0  1
XM4p0  d4p0  sa  0  0  sky130_fd_pr__nfet_01v8  w=1.680  l=0.15
XM3p5  d3p5  sa  0  0  sky130_fd_pr__nfet_01v8  w=1.470  l=0.15
XM3p2  d3p2  sa  0  0  sky130_fd_pr__nfet_01v8  w=1.344  l=0.15
XM3p15 d3p15 sa  0  0  sky130_fd_pr__nfet_01v8  w=1.323  l=0.15
XM3p1  d3p1  sa  0  0  sky130_fd_pr__nfet_01v8  w=1.302  l=0.15
XM3p0  d3p0  sa  0  0  sky130_fd_pr__nfet_01v8  w=1.260  l=0.15
XM2p0  d2p0  sa  0  0  sky130_fd_pr__nfet_01v8  w=0.840  l=0.15

* ------------------------------------------------------------------------
*  evaluation at each ratio
* ------------------------------------------------------------------------
* clock, then A0; 50 ps from 20 % to 80 %, CLK high for 40 ns
VCLK  clk  0  pwl(0 0  1n    0  1.0833n {vdd})
VA0   a0   0  pwl(0 0  1.5n  0  1.5833n {vdd})

XC4p0  a0 0 0 0 0 0 0 0 clk 0 0 vpwr vpwr x4p0  ccd_or8_sketch  m2=1.680
XC3p5  a0 0 0 0 0 0 0 0 clk 0 0 vpwr vpwr x3p5  ccd_or8_sketch  m2=1.470
XC3p2  a0 0 0 0 0 0 0 0 clk 0 0 vpwr vpwr x3p2  ccd_or8_sketch  m2=1.344
XC3p15 a0 0 0 0 0 0 0 0 clk 0 0 vpwr vpwr x3p15 ccd_or8_sketch  m2=1.323
XC3p1  a0 0 0 0 0 0 0 0 clk 0 0 vpwr vpwr x3p1  ccd_or8_sketch  m2=1.302
XC3p0  a0 0 0 0 0 0 0 0 clk 0 0 vpwr vpwr x3p0  ccd_or8_sketch  m2=1.260
XC2p0  a0 0 0 0 0 0 0 0 clk 0 0 vpwr vpwr x2p0  ccd_or8_sketch  m2=0.840
CL4p0  x4p0  0  5f
CL3p5  x3p5  0  5f
CL3p2  x3p2  0  5f
CL3p15 x3p15 0  5f
CL3p1  x3p1  0  5f
CL3p0  x3p0  0  5f
CL2p0  x2p0  0  5f

.control
op
let sa_mv   = 1000*v(sa)
let trip_mv = 1000*v(vm)
let ik_on   = @m.xkon.msky130_fd_pr__pfet_01v8_hvt[id]
let ik_vm   = @m.xkvm.msky130_fd_pr__pfet_01v8_hvt[id]
let ik_on_ua = 1e6*ik_on
echo "sa_dc_mv = $&sa_mv"
echo "inv_trip_mv = $&trip_mv"
echo "keeper_ua = $&ik_on_ua"
foreach r 4p0 3p5 3p2 3p15 3p1 3p0 2p0
  let i2 = @m.xm{$r}.msky130_fd_pr__nfet_01v8[id]
  let i2_ua = 1e6*i2
  let margin = i2/ik_on
  let margin_vm = i2/ik_vm
  echo "ratio{$r}_m2_ua = $&i2_ua"
  echo "ratio{$r}_mirror_margin = $&margin"
  echo "ratio{$r}_mirror_margin_gate_at_trip = $&margin_vm"
end

* A .meas whose target never crosses prints an error line, so the highest
* X is read first and tp only where X passed half of VDD.
tran 1p 41.5n 0 10p
let half = vdd/2
foreach r 4p0 3p5 3p2 3p15 3p1 3p0 2p0
  meas tran x_top max v(x{$r})
  meas tran dyn_last find v(xc{$r}.dyn) at=41n
  let x_max_mv = 1000*x_top
  let dyn_last_mv = 1000*dyn_last
  if x_top > half
    meas tran tp trig v(a0) val=$&half rise=1 targ v(x{$r}) val=$&half rise=1
    let tp_ps = 1e12*tp
    echo "ratio{$r}_tp_ps = $&tp_ps"
  else
    echo "ratio{$r}_tp_ps = none"
  end
  echo "ratio{$r}_x_max_mv = $&x_max_mv"
  echo "ratio{$r}_dyn_40ns_mv = $&dyn_last_mv"
end
.endc
