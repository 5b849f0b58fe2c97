ivdo review case 5 fd_or8 hold at tt_110C_1v80
* ==========================================================================
*  case5_fd_hold_tt_110C_1v80.spice -- fd_or8 1 ms hold at tt_110C_1v80
* ==========================================================================
* The plan's hottest corner, run beside ff_100C_1v95 for comparison.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 110
.param vdd=1.80

.include case5_fd_hold_bench.spice

.end
