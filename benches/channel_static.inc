* the channel with its logic at rest and its outputs loaded
.include ../circuits/channel.spice
.include bias.inc
.include static_logic.inc
vdd vdd 0 {vdd}
vvth vth_src 0 {vref + 0.030}
rvth vth_src vth 1k
xch in slow fast vth vref ibias_pre ibias_rf irep ibias_slow ibias_fast ibias_disc
+ clk rst_n por_n start hit done
+ l_clk l_rst_n l_start l_disc l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_cal l_done l_mute
+ vdd 0 channel
cslow slow 0 1p
