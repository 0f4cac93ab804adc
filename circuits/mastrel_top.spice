* mastrel top level: the channel with its calibration logic, as a chip instantiates it
.include channel.spice

* Verilator model of logic/calib.sv, found through $ROOT, which signoff fills in
* The bridges swing between ground and the vdd parameter, not the vdd pin, so vss must be
* ground and the supply at its parameter whenever the logic runs.
.model calib_logic d_cosim simulation="$ROOT/build/cosim/calib_cosim.so"
.model calib_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model calib_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.subckt mastrel_top in slow fast vth vref
+ ibias_pre ibias_rf irep ibias_slow ibias_fast ibias_disc
+ clk rst_n por_n start hit done
+ vdd vss

xch in slow fast vth vref ibias_pre ibias_rf irep ibias_slow ibias_fast ibias_disc
+ clk rst_n por_n start hit done
+ l_clk l_rst_n l_start l_disc l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_cal l_done l_mute
+ vdd vss channel

* logic
* The bridges sit between standard cells on both sides, so no XSPICE output drives an analog node.
* d_cosim maps the first node of a list to the top bit of the vector.
abin [l_disc l_start l_rst_n l_clk] [d_disc d_start d_rst_n d_clk] calib_in
acal [d_disc d_start d_rst_n d_clk] [d_mute d_done d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] calib_logic
about [d_mute d_done d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [l_mute l_done l_cal l_trim4 l_trim3 l_trim2 l_trim1 l_trim0] calib_out
.ends
