# The resizer would remove the buffer that carries clk_q, and with it the pin of the generated clock.
set_dont_touch [get_cells clock_q_buffer]
