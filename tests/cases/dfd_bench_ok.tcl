# ==========================================================================
#  dfd_bench_ok.tcl -- stands in for a bench run that succeeds
# ==========================================================================

puts "tp_ps = [lindex $argv 0]"
puts "hold_x_pct = 0.5"
