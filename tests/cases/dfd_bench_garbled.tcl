# ==========================================================================
#  dfd_bench_garbled.tcl -- stands in for a bench run that prints a stray line
# ==========================================================================

puts "tp_ps = 400"
puts "deck loaded"
