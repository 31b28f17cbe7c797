# The five delay cells set the register clock, so neither the resizer nor the clock tree may
# change, size or buffer them.
set delay_line {delay_first delay_second delay_third delay_fourth delay_fifth}
foreach name $delay_line {
  set cell [get_cells $name]
  if { $cell == "" } {
    error "delay cell $name is missing from the netlist"
  }
  set_dont_touch $cell
}
set_dont_touch [get_nets {clk_first clk_second clk_third clk_fourth}]
