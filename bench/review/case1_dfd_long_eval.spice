* ==========================================================================
*  case1_dfd_long_eval.spice -- dfd true high X over 1 ms
* ==========================================================================
* VREF 1.10 V, 5 fF. A0 rises once and stays high with CLK. MN is swept.
* The hold_pct figures give X with MP fully on and MN gated by VREF, the
* state that MN must hold in a noisy evaluation.

.include dfd_or8_sketch.spice
.csparam vdd = {vdd}

* supplies
VPWR  vpwr  0  {vdd}
VREF  vref  0  1.10

* clock, then A0; 50 ps from 20 % to 80 %
VCLK  clk   0  pwl(0 0  1n    0  1.0833n {vdd})
VA0   a0    0  pwl(0 0  1.5n  0  1.5833n {vdd})

* M3/M4 inverter
XPLAN0p42  a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xplan0p42  dfd_or8_sketch  mn=0.42
XPLAN1p00  a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xplan1p00  dfd_or8_sketch  mn=1.00
XPLAN2p00  a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xplan2p00  dfd_or8_sketch  mn=2.00
XPLAN4p00  a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xplan4p00  dfd_or8_sketch  mn=4.00

* NOR of FOOT and X
XNOR0p42   a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xnor0p42   dfd_or8_nor_sketch  mn=0.42
XNOR1p00   a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xnor1p00   dfd_or8_nor_sketch  mn=1.00
XNOR2p00   a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xnor2p00   dfd_or8_nor_sketch  mn=2.00
XNOR4p00   a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xnor4p00   dfd_or8_nor_sketch  mn=4.00

* loads
CPLAN0p42  xplan0p42  0  5f
CPLAN1p00  xplan1p00  0  5f
CPLAN2p00  xplan2p00  0  5f
CPLAN4p00  xplan4p00  0  5f
CNOR0p42   xnor0p42   0  5f
CNOR1p00   xnor1p00   0  5f
CNOR2p00   xnor2p00   0  5f
CNOR4p00   xnor4p00   0  5f

* MN against a fully driven MP
XHP0p42  h0p42  0     vpwr  vpwr  sky130_fd_pr__pfet_01v8_hvt  w=2.00  l=0.15
XHN0p42  h0p42  vref  0     0     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
XHP1p00  h1p00  0     vpwr  vpwr  sky130_fd_pr__pfet_01v8_hvt  w=2.00  l=0.15
XHN1p00  h1p00  vref  0     0     sky130_fd_pr__nfet_01v8      w=1.00  l=0.15
XHP2p00  h2p00  0     vpwr  vpwr  sky130_fd_pr__pfet_01v8_hvt  w=2.00  l=0.15
XHN2p00  h2p00  vref  0     0     sky130_fd_pr__nfet_01v8      w=2.00  l=0.15
XHP4p00  h4p00  0     vpwr  vpwr  sky130_fd_pr__pfet_01v8_hvt  w=2.00  l=0.15
XHN4p00  h4p00  vref  0     0     sky130_fd_pr__nfet_01v8      w=4.00  l=0.15

* 1 ms with 1 us maximum step; the source corners force small steps at edges
.tran 1n 1.0016m 0 1u

.control
run

* times counted from A0 at 50 %
let ta   = 1.541667e-9
let t2n  = ta + 2e-9
let t1u  = ta + 1e-6
let t10u = ta + 10e-6
let t1m  = ta + 1e-3
let half = vdd/2

foreach w 0p42 1p00 2p00 4p00
  let hold = 100*v(h{$w})[0]/vdd
  echo "hold_pct_mn{$w} = $&hold"
end

foreach tag plan nor
  foreach w 0p42 1p00 2p00 4p00
    let tp = -1
    meas tran tp trig v(a0) val=$&half rise=1 targ v(x{$tag}{$w}) val=$&half rise=1
    let tp_ps = 1e12*tp
    echo "{$tag}_mn{$w}_tp_ps = $&tp_ps"
    meas tran xa find v(x{$tag}{$w}) at=$&t2n
    meas tran xb find v(x{$tag}{$w}) at=$&t1u
    meas tran xc find v(x{$tag}{$w}) at=$&t10u
    meas tran xd find v(x{$tag}{$w}) at=$&t1m
    meas tran fa find v(x{$tag}{$w}.foot) at=$&t2n
    meas tran fb find v(x{$tag}{$w}.foot) at=$&t1u
    meas tran fc find v(x{$tag}{$w}.foot) at=$&t10u
    meas tran fd find v(x{$tag}{$w}.foot) at=$&t1m
    meas tran kd find v(x{$tag}{$w}.kg) at=$&t1m
    meas tran da find v(x{$tag}{$w}.dyn) at=$&t2n
    meas tran dd find v(x{$tag}{$w}.dyn) at=$&t1m
    let xa_pct = 100*xa/vdd
    let xb_pct = 100*xb/vdd
    let xc_pct = 100*xc/vdd
    let xd_pct = 100*xd/vdd
    let fa_mv = 1000*fa
    let fb_mv = 1000*fb
    let fc_mv = 1000*fc
    let fd_mv = 1000*fd
    let kd_mv = 1000*kd
    let da_mv = 1000*da
    let dd_mv = 1000*dd
    echo "{$tag}_mn{$w}_x_2ns_pct = $&xa_pct"
    echo "{$tag}_mn{$w}_x_1us_pct = $&xb_pct"
    echo "{$tag}_mn{$w}_x_10us_pct = $&xc_pct"
    echo "{$tag}_mn{$w}_x_1ms_pct = $&xd_pct"
    echo "{$tag}_mn{$w}_foot_2ns_mv = $&fa_mv"
    echo "{$tag}_mn{$w}_foot_1us_mv = $&fb_mv"
    echo "{$tag}_mn{$w}_foot_10us_mv = $&fc_mv"
    echo "{$tag}_mn{$w}_foot_1ms_mv = $&fd_mv"
    echo "{$tag}_mn{$w}_kg_1ms_mv = $&kd_mv"
    echo "{$tag}_mn{$w}_dyn_2ns_mv = $&da_mv"
    echo "{$tag}_mn{$w}_dyn_1ms_mv = $&dd_mv"
  end
end
.endc
