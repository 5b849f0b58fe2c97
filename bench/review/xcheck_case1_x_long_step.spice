* ==========================================================================
*  xcheck_case1_x_long_step.spice -- dfd MN 2 um over 1 ms, finer steps
* ==========================================================================
* The MN 2.00 um cell of case1_dfd_long_eval.spice with the same
* stimulus, run alone at maximum steps of 1 us, 0.1 us and 0.02 us.

.include dfd_or8_sketch.spice
.csparam vdd = {vdd}

* supplies
VPWR  vpwr  0  {vdd}
VREF  vref  0  1.10

* clock, then A0; 50 ps from 20 % to 80 %
VCLK  clk   0  pwl(0 0  1n    0  1.0833n {vdd})
VA0   a0    0  pwl(0 0  1.5n  0  1.5833n {vdd})

XPLAN2p00  a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xplan2p00  dfd_or8_sketch  mn=2.00
CPLAN2p00  xplan2p00  0  5f

.control
* times counted from A0 at 50 %
set ta_s = 1.541667e-9

foreach step 1u 100n 20n
  tran 1n 1.0016m 0 $step
  let t2n  = $ta_s + 2e-9
  let t1u  = $ta_s + 1e-6
  let t10u = $ta_s + 10e-6
  let t1m  = $ta_s + 1e-3
  meas tran xa find v(xplan2p00) at=$&t2n
  meas tran xb find v(xplan2p00) at=$&t1u
  meas tran xc find v(xplan2p00) at=$&t10u
  meas tran xd find v(xplan2p00) at=$&t1m
  meas tran fd find v(xplan2p00.foot) at=$&t1m
  meas tran dd find v(xplan2p00.dyn) at=$&t1m
  let xa_pct = 100*xa/vdd
  let xb_pct = 100*xb/vdd
  let xc_pct = 100*xc/vdd
  let xd_pct = 100*xd/vdd
  let fd_mv = 1000*fd
  let dd_mv = 1000*dd
  let points = length(time)
  echo "step_{$step}_plan_mn2p00_x_2ns_pct = $&xa_pct"
  echo "step_{$step}_plan_mn2p00_x_1us_pct = $&xb_pct"
  echo "step_{$step}_plan_mn2p00_x_10us_pct = $&xc_pct"
  echo "step_{$step}_plan_mn2p00_x_1ms_pct = $&xd_pct"
  echo "step_{$step}_plan_mn2p00_foot_1ms_mv = $&fd_mv"
  echo "step_{$step}_plan_mn2p00_dyn_1ms_mv = $&dd_mv"
  echo "step_{$step}_points = $&points"
end
.endc
