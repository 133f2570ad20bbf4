# Keep the block's own cells

# mark the inverters and buffers, which the resizer would otherwise resize or remove. The flip-flops, latches and
# the pulse generator have no equivalent to be swapped for and stay unmarked, because clock tree synthesis must
# reconnect their clock pins.
foreach instance [get_cells *] {
  set master [get_property [get_property $instance liberty_cell] name]
  if { [string match wb_inv_* $master] || [string match wb_buf_* $master] } {
    set_dont_touch $instance
  }
}

# keep P and PB unbuffered, so that they stay complementary at every latch
set_dont_touch [get_nets {p pb}]

# keep the arms of the race unbuffered, so that both arms of each pair stay alike
set_dont_touch [get_nets {arm_t* arm_b*}]
