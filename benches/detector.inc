* strip detector: capacitance, leakage and a deposit, through 10 ohm into in
* 59.54 keV in silicon: 16,450 pairs at 3.62 eV each
.param qdep=2.635f
cdet det 0 {cd}
isig 0 qsense pulse(0 {qdep/11n} {tdep} 1n 1n 10n 1)
vqsense qsense det 0
rdet det in 10

* The strip's bias comes from the same supply, so its leakage rises with vdd at power-up.
gleak 0 det vdd 0 {ileak/vdd}

* leakage shot noise
* Sources are silent in .noise. A resistor of 2kT/(q ileak) makes 2 q ileak of current noise
* into its shorted loop, and a unit CCCS copies it into det without loading it. tc1 makes R
* follow absolute temperature from the default tnom of 27 C.
rshot shot 0 {2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * ileak)} tc1={1 / 300.15}
vshot shot 0 0
fshot 0 det vshot 1
