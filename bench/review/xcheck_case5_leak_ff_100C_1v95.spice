ivdo review cross-check case 5 leakage at ff_100C_1v95
* ==========================================================================
*  xcheck_case5_leak_ff_100C_1v95.spice -- fd_or8 DC leakage and DYN charge
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 100
.param vdd=1.95

.include xcheck_case5_leak_bench.spice

.end
