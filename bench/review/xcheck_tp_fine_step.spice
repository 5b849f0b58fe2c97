* ==========================================================================
*  xcheck_tp_fine_step.spice -- dfd MN 0.42 um tp, 1 ps step
* ==========================================================================
* The MN 0.42 um cell of case1_dfd_long_eval.spice, same stimulus, over
* the first 6 ns at a maximum step of 1 ps in place of 1 us. The delay is
* read twice, by .meas and by linear interpolation of the printed points.

.include dfd_or8_sketch.spice
.csparam vdd = {vdd}

* supplies
VPWR  vpwr  0  {vdd}
VREF  vref  0  1.10

* clock, then A0; 50 ps from 20 % to 80 %
VCLK  clk   0  pwl(0 0  1n    0  1.0833n {vdd})
VA0   a0    0  pwl(0 0  1.5n  0  1.5833n {vdd})

XPLAN0p42  a0 0 0 0 0 0 0 0 clk vref 0 0 vpwr vpwr xplan0p42  dfd_or8_sketch  mn=0.42
CPLAN0p42  xplan0p42  0  5f

.tran 1p 6n 0 1p

.control
run
let half = vdd/2
let tp = -1
meas tran tp trig v(a0) val=$&half rise=1 targ v(xplan0p42) val=$&half rise=1
let tp_ps = 1e12*tp
echo "plan_mn0p42_tp_ps = $&tp_ps"

* first rising crossings of half VDD, interpolated between printed points
wrdata wave.txt v(a0) v(xplan0p42)
let n = length(time)
let ta = -1
let tx = -1
let k = 1
while k < n
  if ta < 0
    if v(a0)[k-1] < half
      if v(a0)[k] >= half
        let ta = time[k-1] + (half - v(a0)[k-1])*(time[k] - time[k-1])/(v(a0)[k] - v(a0)[k-1])
      end
    end
  end
  if tx < 0
    if v(xplan0p42)[k-1] < half
      if v(xplan0p42)[k] >= half
        let tx = time[k-1] + (half - v(xplan0p42)[k-1])*(time[k] - time[k-1])/(v(xplan0p42)[k] - v(xplan0p42)[k-1])
      end
    end
  end
  let k = k + 1
end
let tp_read_ps = 1e12*(tx - ta)
echo "plan_mn0p42_tp_read_ps = $&tp_read_ps"
echo "points = $&n"
.endc
