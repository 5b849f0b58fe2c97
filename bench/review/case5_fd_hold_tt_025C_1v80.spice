ivdo review case 5 fd_or8 hold at tt_025C_1v80
* ==========================================================================
*  case5_fd_hold_tt_025C_1v80.spice -- fd_or8 1 ms hold at tt_025C_1v80
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.80

.include case5_fd_hold_bench.spice

.end
