# The tree must drive the first delay cell's input, which a dont_touch cell refuses, so the
# first cell is released for clock tree synthesis alone and kept again before any resizing.
unset_dont_touch [get_cells delay_first]
