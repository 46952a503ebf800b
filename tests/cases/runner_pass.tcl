# ============================================================================
# runner_pass.tcl    suite that passes
# ============================================================================

puts "PASS first"
puts "PASS second"
puts "PASS third"
puts "3 passed, 0 failed"
exit 0
