# The buffer of clk_q is released while the power grid is built, because global connection skips an untouchable cell.
unset_dont_touch [get_cells clock_q_buffer]
