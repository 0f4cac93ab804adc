* bench bias: currents from vdd, baseline reference through its source impedance
.param ibias_pre=10u ibias_rf=2u irep=1n ibias_slow=2u ibias_fast=2u ibias_disc=4u vref=0.65
ipre vdd ibias_pre dc {ibias_pre}
irf vdd ibias_rf dc {ibias_rf}
irep vdd irep dc {irep}
islow vdd ibias_slow dc {ibias_slow}
ifast vdd ibias_fast dc {ibias_fast}
idisc vdd ibias_disc dc {ibias_disc}
vvref vref_src 0 {vref}
rvref vref_src vref 1k
cvref vref 0 10p
