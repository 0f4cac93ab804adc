* logic at rest: reset held, code 10000, cal low, clock stopped, power-on reset released
vlogic_hi logic_hi 0 {vdd}
rclk clk 0 1k
rrst rst_n 0 1k
rpor por_n logic_hi 1k
rstart start 0 1k
rt4 l_trim4 logic_hi 1k
rt3 l_trim3 0 1k
rt2 l_trim2 0 1k
rt1 l_trim1 0 1k
rt0 l_trim0 0 1k
rcal l_cal 0 1k
rdone l_done 0 1k
rmute l_mute 0 1k
