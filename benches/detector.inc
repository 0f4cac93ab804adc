* strip detector: capacitance, leakage and a deposit, through 10 ohm into in
* 59.54 keV in silicon: 16,450 pairs at 3.62 eV each
.param qdep=2.635f
cdet det 0 {cd}
ileak 0 det dc {ileak}
isig 0 qsense pulse(0 {qdep/11n} {tdep} 1n 1n 10n 1)
vqsense qsense det 0
rdet det in 10
