* mastrel slow shaper
.subckt shaper_slow in pz pzb out fb vref ibias vdd vss

* bias
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode, long for a low saturation voltage in the tail
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=44 l=2 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ 22 uA tail, for bandwidth well above the shaping and less OTA noise

* OTA
* lvt pair because vref is only 0.65 V, weak inversion for gm and L=4 for 44 dB of gain
Xin_ref mirror vref tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xin_sum out sum tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
* long lvt mirror, leaves 0.6 V for the mirror node at ss_cold
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_out out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* differentiator
* C1 10.1 pF, with R1 and the 1.5 kohm source sets 2.1 us peaking at tt, the middle of the
* window over corners and leakage, bottom plates on the driven input
Xc1_0 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
Xc1_1 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
Xc1_2 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
Xc1_3 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
* R1 206 kohm in four units, about 25 e- of noise
* R1 and R2 share one 51.5 kohm unit, so the gain is a ratio of unit counts
Xr1_0 mid r1_0 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr1_1 r1_0 r1_1 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr1_3 r1_2 sum vss sky130_fd_pr__res_high_po_0p35 l=50.7

* pole-zero network
* copy B's current through a slow mirror supplies 0.9 of copy A's standing current;
* the mirror's pole, its gate area over copy B's gm, keeps the signal out of it
xpzm_d pzb pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm00 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm01 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm02 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm03 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm04 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm05 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm06 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm07 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm08 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm09 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm10 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm11 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm12 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm13 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm14 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm15 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm16 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm17 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm18 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm19 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm20 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm21 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm22 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm23 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm24 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm25 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm26 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm27 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm28 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm29 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm30 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm31 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm32 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm33 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm34 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm35 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm36 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm37 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm38 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm39 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm40 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm41 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm42 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm43 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm44 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm45 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm46 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm47 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm48 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm49 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm50 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm51 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm52 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm53 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm54 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm55 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm56 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm57 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm58 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm59 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm60 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm61 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm62 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm63 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm64 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm65 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm66 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm67 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm68 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm69 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm70 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm71 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm72 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm73 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm74 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm75 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm76 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm77 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm78 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm79 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm80 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm81 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm82 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm83 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm84 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm85 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm86 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm87 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm88 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzm89 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the rest of the standing current, and the DC level of pz
xry00 vdd vss ry00 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry01 ry00 vss ry01 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry02 ry01 vss ry02 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry03 ry02 vss ry03 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry04 ry03 vss ry04 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry05 ry04 vss ry05 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry06 ry05 vss ry06 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry07 ry06 vss ry07 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry08 ry07 vss ry08 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry09 ry08 vss ry09 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry10 ry09 vss ry10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry11 ry10 vss ry11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry12 ry11 vss ry12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry13 ry12 vss ry13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry14 ry13 vss ry14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry15 ry14 vss ry15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry16 ry15 vss ry16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry17 ry16 vss ry17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry18 ry17 vss ry18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry19 ry18 vss ry19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry20 ry19 vss ry20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry21 ry20 vss ry21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry22 ry21 vss ry22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry23 ry22 vss pz vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DC block into the differentiator node
xcb_0 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_1 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_2 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_3 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40

* integrator feedback
* C2 1.24 pF, matches R2 C2 to R1 C1, bottom plate on the driven side
Xc2 sum fb sky130_fd_pr__cap_mim_m3_1 w=24.72 l=24.72
* R2 is 33 units (8.25 R1), so that the gain at ss_cold with 0.5 nA, where Rf's faster decay
* costs 18%, stays clear of 15 mV/fC
Xr2_0 fb r2_0 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_1 r2_0 r2_1 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_28 r2_27 r2_28 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_29 r2_28 r2_29 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_30 r2_29 r2_30 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_31 r2_30 r2_31 vss sky130_fd_pr__res_high_po_0p35 l=50.7
Xr2_32 r2_31 sum vss sky130_fd_pr__res_high_po_0p35 l=50.7

* estimated wire loads
Cw_sum sum vss 20f
Cw_out out vss 20f
Cw_mid mid vss 10f
.ends shaper_slow
