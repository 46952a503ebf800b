# ============================================================================
# runner_fail.tcl    suite with one failed case
# ============================================================================

puts "PASS first"
puts "PASS second"
puts "FAIL third"
puts "2 passed, 1 failed"
exit 1
