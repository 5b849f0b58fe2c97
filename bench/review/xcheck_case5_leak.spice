* ==========================================================================
*  xcheck_case5_leak.spice -- fd_or8 leakage and DYN charge at DC
* ==========================================================================
* State as in case5_fd_hold.spice after the input edge. DYN is held by a
* source on the flattened node xcell.dyn.

* The committed cell and its keeper-off copy, as in case5_fd_hold.spice
.include ../fd_or8_keeper_off.spice

* supply, clock high, every input at 20 % of VDD
VPWR  vpwr  0  {vdd}
VCLK  clk   0  {vdd}
VIN   in    0  {0.2*vdd}

* committed cell, DYN held at VDD, FOOT through the footer as in the cell
XKEPT   in in in in in in in in clk 0 0 vpwr vpwr xkept ivdo__fd_or8_1
CKEPT   xkept  0  5f
VDYNK   xkept.dyn  0  {vdd}

* keeper-cut cell, DYN driven for the switch point and the capacitance
XUNK    in in in in in in in in clk 0 0 vpwr vpwr xunk fd_or8_keeper_off
CUNK    xunk   0  5f
VDYNU   xunk.dyn   0  dc {vdd} ac 1

.control
op
let vdd = v(vpwr)
let ileg = @m.xkept.xmleg0.msky130_fd_pr__nfet_01v8[id] + @m.xkept.xmleg1.msky130_fd_pr__nfet_01v8[id]
let ileg = ileg + @m.xkept.xmleg2.msky130_fd_pr__nfet_01v8[id] + @m.xkept.xmleg3.msky130_fd_pr__nfet_01v8[id]
let ileg = ileg + @m.xkept.xmleg4.msky130_fd_pr__nfet_01v8[id] + @m.xkept.xmleg5.msky130_fd_pr__nfet_01v8[id]
let ileg = ileg + @m.xkept.xmleg6.msky130_fd_pr__nfet_01v8[id] + @m.xkept.xmleg7.msky130_fd_pr__nfet_01v8[id]
let leg_leak_op_na = 1e9*ileg
let foot_op_mv = 1000*v(xkept.foot)
let dyn_unk_drain_na = -1e9*i(vdynu)
set vdd_s = "$&vdd"
set ileg_s = "$&ileg"
echo "vdd_v = $&vdd"
echo "leg_leak_op_na = $&leg_leak_op_na"
echo "foot_op_mv = $&foot_op_mv"
echo "dyn_unk_drain_vdd_na = $&dyn_unk_drain_na"

* switch point, DYN where X crosses half of VDD
dc vdynu 0 $vdd_s 1m
let half = $vdd_s/2
meas dc v_switch when v(xunk)=$&half
let v_switch_mv = 1000*v_switch
set vsw_s = "$&v_switch"
echo "v_switch_mv = $&v_switch_mv"
meas dc i_at_switch find i(vdynu) at=$&v_switch
let dyn_unk_drain_switch_na = -1e9*i_at_switch
echo "dyn_unk_drain_switch_na = $&dyn_unk_drain_switch_na"

* DYN capacitance from .ac at 1 MHz and the net current draining DYN from
* .op, at 11 points from the switch point to VDD; the ends weigh half
set k_s = 0
set csum = 0
set isum = 0
set tsum = 0
repeat 11
  let vb = $vsw_s + ($vdd_s - $vsw_s)*$k_s/10
  let wt = 1
  if $k_s = 0
    let wt = 0.5
  end
  if $k_s = 10
    let wt = 0.5
  end
  set vb_s = "$&vb"
  set wt_s = "$&wt"
  alter vdynu dc = $vb_s
  op
  let idr = -i(vdynu)
  set idr_s = "$&idr"
  ac lin 1 1e6 1e6
  let c = abs(imag(i(vdynu)))/(2*3.14159265358979*1e6)
  let c_ff = 1e15*c
  let i_na = 1e9*$idr_s
  let vb_mv = 1000*$vb_s
  echo "point{$k_s}_dyn_mv = $&vb_mv"
  echo "point{$k_s}_c_dyn_ff = $&c_ff"
  echo "point{$k_s}_drain_na = $&i_na"
  let s = $csum + $wt_s*c
  set csum = "$&s"
  let s = $isum + $wt_s*$idr_s
  set isum = "$&s"
  let s = $tsum + $wt_s*c/$idr_s
  set tsum = "$&s"
  let kk = $k_s + 1
  set k_s = "$&kk"
end
let dv = $vdd_s - $vsw_s
let c_eff = $csum/10
let i_mean = $isum/10
let c_dyn_ff = 1e15*c_eff
let i_leak_mean_na = 1e9*i_mean
echo "c_dyn_ff = $&c_dyn_ff"
echo "i_leak_mean_na = $&i_leak_mean_na"

* t = C_DYN (VDD - V_switch) / I_leak, with the mean drain over the swing
* and with the leg leakage at VDD
let t_est_ns = 1e9*c_eff*dv/i_mean
let t_est_vdd_ns = 1e9*c_eff*dv/$ileg_s
echo "t_flip_est_ns = $&t_est_ns"
echo "t_flip_est_vdd_ns = $&t_est_vdd_ns"

* the same swing summed point by point, C(V) dV / I(V)
let t_qs_ns = 1e9*$tsum*dv/10
echo "t_flip_quasistatic_ns = $&t_qs_ns"
.endc
