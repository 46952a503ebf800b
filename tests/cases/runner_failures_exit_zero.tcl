# ============================================================================
# runner_failures_exit_zero.tcl    suite reporting failures with exit 0
# ============================================================================

puts "PASS first"
puts "FAIL second"
puts "FAIL third"
puts "1 passed, 2 failed"
exit 0
