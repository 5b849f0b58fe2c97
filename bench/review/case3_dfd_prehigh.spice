* ==========================================================================
*  case3_dfd_prehigh.spice -- dfd precharge, one input against all high
* ==========================================================================
* VREF 1.10 V, CLK held low, MN at minimum width. At ss_100C_1v60, M5
* 0.84 um is the narrowest multiple of 0.42 um that keeps X under 10 %
* with A0 alone high, and 1.26 um the narrowest with all eight high.

.include dfd_or8_sketch.spice
.csparam vdd = {vdd}

* clock low, inputs high
VCLK  clk  0  0
VHI   hi   0  {vdd}

* one supply pair a cell, so each cell's current is read alone
VPONE0p42  vpone0p42  0  {vdd}
VRONE0p42  vrone0p42  0  1.10
VPALL0p42  vpall0p42  0  {vdd}
VRALL0p42  vrall0p42  0  1.10
VPONE0p84  vpone0p84  0  {vdd}
VRONE0p84  vrone0p84  0  1.10
VPALL0p84  vpall0p84  0  {vdd}
VRALL0p84  vrall0p84  0  1.10
VPONE1p26  vpone1p26  0  {vdd}
VRONE1p26  vrone1p26  0  1.10
VPALL1p26  vpall1p26  0  {vdd}
VRALL1p26  vrall1p26  0  1.10

* A0 high
XONE0p42  hi 0 0 0 0 0 0 0  clk vrone0p42 0 0 vpone0p42 vpone0p42 xone0p42  dfd_or8_sketch  m5=0.42
XONE0p84  hi 0 0 0 0 0 0 0  clk vrone0p84 0 0 vpone0p84 vpone0p84 xone0p84  dfd_or8_sketch  m5=0.84
XONE1p26  hi 0 0 0 0 0 0 0  clk vrone1p26 0 0 vpone1p26 vpone1p26 xone1p26  dfd_or8_sketch  m5=1.26

* all eight high
XALL0p42  hi hi hi hi hi hi hi hi  clk vrall0p42 0 0 vpall0p42 vpall0p42 xall0p42  dfd_or8_sketch  m5=0.42
XALL0p84  hi hi hi hi hi hi hi hi  clk vrall0p84 0 0 vpall0p84 vpall0p84 xall0p84  dfd_or8_sketch  m5=0.84
XALL1p26  hi hi hi hi hi hi hi hi  clk vrall1p26 0 0 vpall1p26 vpall1p26 xall1p26  dfd_or8_sketch  m5=1.26

.control
op

foreach state one all
  foreach w 0p42 0p84 1p26
    let x_pct   = 100*v(x{$state}{$w})/vdd
    let dyn_mv  = 1000*v(x{$state}{$w}.dyn)
    let foot_mv = 1000*v(x{$state}{$w}.foot)
    let kg_mv   = 1000*v(x{$state}{$w}.kg)
    let i_ua    = -1e6*i(vp{$state}{$w})
    let leak_nw = -1e9*(vdd*i(vp{$state}{$w}) + 1.1*i(vr{$state}{$w}))
    echo "{$state}_m5_{$w}_x_prehigh_pct = $&x_pct"
    echo "{$state}_m5_{$w}_dyn_mv = $&dyn_mv"
    echo "{$state}_m5_{$w}_foot_mv = $&foot_mv"
    echo "{$state}_m5_{$w}_kg_mv = $&kg_mv"
    echo "{$state}_m5_{$w}_vpwr_ua = $&i_ua"
    echo "{$state}_m5_{$w}_leak_prehigh_nw = $&leak_nw"
  end
end
.endc
