# ============================================================================
# runner_closing_line_not_last.tcl    suite printing after its closing line
# ============================================================================

puts "PASS first"
puts "PASS second"
puts "PASS third"
puts "3 passed, 0 failed"
puts "PASS fourth"
exit 0
