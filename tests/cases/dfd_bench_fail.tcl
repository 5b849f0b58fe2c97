# ==========================================================================
#  dfd_bench_fail.tcl -- stands in for a bench run whose UNA search fails
# ==========================================================================
# It prints a figure, then fails as the bench does.

puts "tp_ps = 400"
puts stderr "study: figures: UNA bracket fails"
exit 1
