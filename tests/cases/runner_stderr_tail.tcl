# ============================================================================
# runner_stderr_tail.tcl    suite warning on stderr after its closing line
# ============================================================================

puts "PASS first"
puts "PASS second"
puts "PASS third"
puts "3 passed, 0 failed"
flush stdout
puts stderr "warning: written after the closing line"
exit 0
