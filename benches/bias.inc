* bench bias: currents from vdd, baseline reference through its source impedance
ipre vdd ibias_pre dc 10u
irf vdd ibias_rf dc 2u
irep vdd irep dc 1n
islow vdd ibias_slow dc 2u
ifast vdd ibias_fast dc 2u
idisc vdd ibias_disc dc 4u
vvref vref_src 0 0.65
rvref vref_src vref 1k
cvref vref 0 10p
