ivdo review case 5 fd_or8 hold at ff_n40C_1v95
* ==========================================================================
*  case5_fd_hold_ff_n40C_1v95.spice -- fd_or8 1 ms hold at ff_n40C_1v95
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param vdd=1.95

.include case5_fd_hold_bench.spice

.end
