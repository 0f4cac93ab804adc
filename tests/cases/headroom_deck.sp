headroom test deck
.param ileak=0.05n
xch in out hit por_n en ibias vdd 0 channel
vdd vdd 0 1.8
.control
op
.endc
.end
