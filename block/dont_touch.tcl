# Keep the adder cells as placed in the RTL: no resizing, buffering or removal. This runs after the
# grid is built, because global connections skip instances marked do not touch.
set adder_cells [get_cells -hierarchical -filter "ref_name =~ amble_*"]
if {[llength $adder_cells] == 0} {
    error "no amble_* cell in the design"
}
set_dont_touch $adder_cells
puts "dont_touch on [llength $adder_cells] adder cells"
