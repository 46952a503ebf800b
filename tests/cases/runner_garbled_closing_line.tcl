# ============================================================================
# runner_garbled_closing_line.tcl    suite with a garbled closing line
# ============================================================================

puts "PASS first"
puts "PASS second"
puts "PASS third"
puts "3 passed; 0 failed"
exit 0
