set_dont_touch [get_cells delay_first]

# timing repair after the tree, with the delay line kept
repair_timing_helper
detailed_placement
check_placement -verbose
