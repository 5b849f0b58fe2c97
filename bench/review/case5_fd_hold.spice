* ==========================================================================
*  case5_fd_hold.spice -- fd_or8 hold with and without keeper
* ==========================================================================

* run.tcl writes this netlist into the run root. It includes the committed
* ivdo__fd_or8_1 and adds fd_or8_keeper_off, the same cell with the
* keeper's gate on VPWR. ngspice looks up a relative .include from the
* working directory first, and each run works in a folder of the run root.
.include ../fd_or8_keeper_off.spice

* supply
VPWR  vpwr  0  {vdd}

* clock, then every input to 20 % of VDD; 50 ps from 20 % to 80 %
VCLK  clk   0  pwl(0 0  1n    0  1.0833n {vdd})
VIN   in    0  pwl(0 0  1.5n  0  1.5833n {0.2*vdd})

* cells under test
XKEPT   in in in in in in in in clk 0 0 vpwr vpwr xkept ivdo__fd_or8_1
XUNKEPT in in in in in in in in clk 0 0 vpwr vpwr xunkept fd_or8_keeper_off
CKEPT   xkept    0  5f
CUNKEPT xunkept  0  5f

.save all
.save @m.xkept.xmleg0.msky130_fd_pr__nfet_01v8[id] @m.xkept.xmleg1.msky130_fd_pr__nfet_01v8[id]
.save @m.xkept.xmleg2.msky130_fd_pr__nfet_01v8[id] @m.xkept.xmleg3.msky130_fd_pr__nfet_01v8[id]
.save @m.xkept.xmleg4.msky130_fd_pr__nfet_01v8[id] @m.xkept.xmleg5.msky130_fd_pr__nfet_01v8[id]
.save @m.xkept.xmleg6.msky130_fd_pr__nfet_01v8[id] @m.xkept.xmleg7.msky130_fd_pr__nfet_01v8[id]

* 1 ms of evaluation after the input edge
.tran 1n 1.0016m 0 1u

.control
run

* figures, with and without the clock edge's feedthrough in the first 10 ns
let vdd   = v(vpwr)[0]
let half  = vdd/2
let tenth = vdd/10
meas tran x_kept_max max v(xkept) from=1n to=1.0016m
meas tran x_kept_settled max v(xkept) from=10n to=1.0016m
let hold_x_pct = 100*x_kept_max/vdd
let hold_x_settled_pct = 100*x_kept_settled/vdd

* A .meas whose target never crosses prints an error line, so the highest
* unkept X is read first and the flip time only where X passed half of VDD.
meas tran x_unkept_max max v(xunkept)
let flipped = x_unkept_max > half
if flipped
  meas tran t_flip trig v(in) val=$&tenth rise=1 targ v(xunkept) val=$&half rise=1
end
let x_unkept_end_pct = 100*v(xunkept)[length(time)-1]/vdd

let last = length(time)-1
let ileg = @m.xkept.xmleg0.msky130_fd_pr__nfet_01v8[id] + @m.xkept.xmleg1.msky130_fd_pr__nfet_01v8[id]
let ileg = ileg + @m.xkept.xmleg2.msky130_fd_pr__nfet_01v8[id] + @m.xkept.xmleg3.msky130_fd_pr__nfet_01v8[id]
let ileg = ileg + @m.xkept.xmleg4.msky130_fd_pr__nfet_01v8[id] + @m.xkept.xmleg5.msky130_fd_pr__nfet_01v8[id]
let ileg = ileg + @m.xkept.xmleg6.msky130_fd_pr__nfet_01v8[id] + @m.xkept.xmleg7.msky130_fd_pr__nfet_01v8[id]
let leg_leak_na = 1e9*ileg[last]
let dyn_kept_end_mv = 1000*v(xkept.dyn)[last]

echo "vdd_v = $&vdd"
echo "hold_x_pct = $&hold_x_pct"
echo "hold_x_settled_pct = $&hold_x_settled_pct"
echo "dyn_kept_end_mv = $&dyn_kept_end_mv"
echo "leg_leak_na = $&leg_leak_na"
if flipped
  let t_flip_us = 1e6*t_flip
  echo "t_flip_us = $&t_flip_us"
else
  echo "t_flip_us = none"
end
echo "x_unkept_end_pct = $&x_unkept_end_pct"
echo "points = $&last"
.endc
