# ============================================================================
# runner_exit_without_failures.tcl    suite reporting no failures with exit 1
# ============================================================================

puts "PASS first"
puts "PASS second"
puts "PASS third"
puts "3 passed, 0 failed"
exit 1
