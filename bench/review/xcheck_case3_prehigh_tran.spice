* ==========================================================================
*  xcheck_case3_prehigh_tran.spice -- dfd all-high precharge from a transient
* ==========================================================================
* VREF 1.10 V, CLK held low, MN 0.42 um, M5 0.84 um, the all-inputs-high
* cell of case3_dfd_prehigh.spice. The inputs start low, so the transient
* starts from DYN precharged and settles on its own.

.include dfd_or8_sketch.spice
.csparam vdd = {vdd}

* clock low, inputs rise at 1 ns; 50 ps from 20 % to 80 %
VCLK  clk  0  0
VHI   hi   0  pwl(0 0  1n 0  1.0833n {vdd})

* own supply pair
VPALL0p84  vpall0p84  0  {vdd}
VRALL0p84  vrall0p84  0  1.10

XALL0p84  hi hi hi hi hi hi hi hi  clk vrall0p84 0 0 vpall0p84 vpall0p84 xall0p84  dfd_or8_sketch  m5=0.84

.tran 10p 1.001u 0 1n

.control
run
let x0_pct = 100*v(xall0p84)[0]/vdd
let i0_ua = -1e6*i(vpall0p84)[0]
echo "start_x_pct = $&x0_pct"
echo "start_vpwr_ua = $&i0_ua"

* means over the last 500 ns; the trapezoidal steps ring about them
meas tran xv avg v(xall0p84) from=500n to=1u
meas tran iv avg i(vpall0p84) from=500n to=1u
meas tran ir avg i(vrall0p84) from=500n to=1u
meas tran dv avg v(xall0p84.dyn) from=500n to=1u
meas tran imax max i(vpall0p84) from=500n to=1u
meas tran imin min i(vpall0p84) from=500n to=1u
let x_pct = 100*xv/vdd
let i_ua = -1e6*iv
let p_nw = -1e9*(vdd*iv + 1.1*ir)
let dyn_mv = 1000*dv
let ring_ua = 1e6*(imax - imin)
echo "all_m5_0p84_x_prehigh_pct = $&x_pct"
echo "all_m5_0p84_vpwr_ua = $&i_ua"
echo "all_m5_0p84_leak_prehigh_nw = $&p_nw"
echo "all_m5_0p84_dyn_mv = $&dyn_mv"
echo "vpwr_ring_span_ua = $&ring_ua"

* single points at the end, ringing included
meas tran xe find v(xall0p84) at=1u
meas tran ie find i(vpall0p84) at=1u
let xe_pct = 100*xe/vdd
let ie_ua = -1e6*ie
echo "all_m5_0p84_x_prehigh_pct_at_1us = $&xe_pct"
echo "all_m5_0p84_vpwr_ua_at_1us = $&ie_ua"
.endc
