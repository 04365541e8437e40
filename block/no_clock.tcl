# The block has no clock, and clock_tree_synthesis stops with RSZ-0110 before it finds
# that out, because the library has no buffer. We replace it for this step only.
proc clock_tree_synthesis {args} {
    puts "edra: no clock in the block, clock_tree_synthesis skipped"
}
