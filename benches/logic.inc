* calibration logic: Verilator model through d_cosim, with its bridges
.model calib_logic d_cosim simulation="$ROOT/build/cosim/calib_cosim.so"
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* The clock runs at 2 MHz, so 200 ps edges at the bridges are real standard-cell edges.
abin [l_disc l_start l_rst_n l_clk] [d_disc d_start d_rst_n d_clk] logic_in
* d_cosim maps the first node of a list to the top bit of the vector.
acal [d_disc d_start d_rst_n d_clk] [d_mute d_done d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] calib_logic
about [d_mute d_done d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [l_mute l_done l_cal l_trim4 l_trim3 l_trim2 l_trim1 l_trim0] logic_out
