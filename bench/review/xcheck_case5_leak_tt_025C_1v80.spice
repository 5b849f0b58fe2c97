ivdo review cross-check case 5 leakage at tt_025C_1v80
* ==========================================================================
*  xcheck_case5_leak_tt_025C_1v80.spice -- fd_or8 DC leakage and DYN charge
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.80

.include xcheck_case5_leak_bench.spice

.end
