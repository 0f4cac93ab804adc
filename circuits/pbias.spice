* mastrel preamplifier bias: sink and load references, folding-node reference, noise filters
.subckt pbias ibias nsink vbpf vfold vfsf por por_n vdd vss

* sink reference, 10 uA
xmnb ibias ibias nsb vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ the folding-sink unit
xrnb nsb vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V as under the sinks
xmnm vbp nsink nsm vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter unit, 2.5 uA into the PMOS reference
xrnm nsm vss vss sky130_fd_pr__res_high_po_0p35 l=144 $ four times the unit's poly

* PMOS reference and its copies
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 2.5 uA diode, long as the load it sets
xmpv vfs vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 2.5 uA into the follower-sink diode
xmnd vfs vfs vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the follower sinks and the regulator tail
xmpc vfd vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 2.5 uA into the folding-node reference

* folding-node reference
* Four units' worth of sink poly plus 0.3 V, all at a copy of the reference current: the
* sinks' own drop is tracked over process and temperature, and the 0.3 V covers their
* saturation voltage with 150 to 200 mV to spare while leaving the cascode its room at ss_cold.
xrfd vfd vss vss sky130_fd_pr__res_high_po_0p35 l=280 $ 0.7 V at 2.5 uA

* bias noise filters
* Long PMOS in triode with gate-oxide capacitors. The sink gate line needs about 30 pF
* because its pass devices' own thermal noise falls only as 1/(R C^2) in the shaping band.
* Each pass device is two L = 20 in series (the longest the models bin) to double R for the
* same reason; the start-up bypass keeps power-up short.
xpf1a ibias vss nsfa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf1b nsfa vss nsf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf2a nsf vss nsfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf2b nsfb vss nsink vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1 vss nsink vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcs2 vss nsink vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcs3 vss nsink vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcs4 vss nsink vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpf3a vbp vss vbpfa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf3b vbpfa vss vbpf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp1 vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcp2 vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpf4a vfs vss vfsfa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf4b vfsfa vss vfsf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf1 vss vfsf vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcf2 vss vfsf vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* folding-node reference, whose noise the regulated cascode passes to the folding node
xpf5a vfd vss vfda vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf5b vfda vss vfold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn1 vss vfold vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* start-up bypass of the filters, closed while por is asserted
* The pass devices sit in subthreshold at low node voltages, so without it the filtered
* lines take milliseconds to come up. Transmission gates conduct at every level of the ramp;
* they are lvt because at ss_cold a regular pair was nearly off at 1.1 V and left nsink
* 85 mV short of its level at start.
xbn1 ibias por nsink vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 ibias por_n nsink vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 vbp por vbpf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 vbp por_n vbpf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn3 vfs por vfsf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 vfs por_n vfsf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn4 vfd por vfold vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp4 vfd por_n vfold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pbias
