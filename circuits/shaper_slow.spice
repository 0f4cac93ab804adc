* mastrel slow shaper
.subckt shaper_slow in pz pzb pzset_n out fb vref ibias vdd vss

* bias
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode
Xbias_n pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA to the PMOS diode
Xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so that the tail sits in weak inversion with a low saturation voltage
Xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 12 uA tail, crossover still 3 MHz or more

* OTA
* PMOS pair, so that its tail hangs from vdd with 0.3 V or more to spare at ss_cold; an NMOS
* pair at vref = 0.65 V left its tail under 10 mV above saturation there. Wide and at 6 uA a
* side, the pair sits in weak inversion, where its V_SG is lowest
Xin_ref mirror vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
Xin_sum out sum tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
* long lvt mirror for gain, its diode level near the output's baseline
Xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_out out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differentiator
* C1 10.1 pF, with R1 and the 1.5 kohm source sets 2.1 us peaking at tt, the middle of the
* window over corners and leakage, bottom plates on the driven input
Xc1_0 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
Xc1_1 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
Xc1_2 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
Xc1_3 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
* R1 206 kohm in four units, about 25 e- of noise
* R1 and R2 share one 51.5 kohm unit, so the gain is a ratio of unit counts
Xr1_0 mid r1_0 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr1_1 r1_0 r1_1 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr1_3 r1_2 sum vss sky130_fd_pr__res_high_po_0p35 l=34.7

* pole-zero network
* copy B's current, mirrored 1:100 through a slow mirror, supplies copy A's standing current;
* the mirror's pole, its gate capacitance over copy B's gm, keeps the signal out of it
xpzm_d pzb pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm000 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm001 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm002 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm003 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm004 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm005 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm006 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm007 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm008 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm009 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm010 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm011 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm012 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm013 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm014 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm015 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm016 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm017 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm018 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm019 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm020 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm021 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm022 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm023 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm024 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm025 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm026 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm027 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm028 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm029 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm030 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm031 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm032 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm033 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm034 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm035 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm036 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm037 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm038 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm039 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm040 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm041 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm042 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm043 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm044 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm045 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm046 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm047 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm048 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm049 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm050 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm051 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm052 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm053 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm054 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm055 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm056 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm057 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm058 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm059 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm060 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm061 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm062 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm063 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm064 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm065 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm066 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm067 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm068 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm069 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm070 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm071 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm072 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm073 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm074 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm075 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm076 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm077 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm078 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm079 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm080 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm081 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm082 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm083 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm084 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm085 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm086 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm087 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm088 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm089 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm090 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm091 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm092 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm093 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm094 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm095 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm096 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm097 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm098 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpzm099 pz pzb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* While pzset_n is low (power-on reset and calibration) the mirror's output is a diode, so that
* its gate takes copy A's current within microseconds instead of the mirror's milliseconds.
* The copies carry a hundredth of their current while the reset switch shorts Rf.
xpzset pz pzset_n pzb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitance that puts the mirror's pole below 300 Hz at 0.5 nA
xpzc0 vss pzb vss vss sky130_fd_pr__nfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpzc1 vss pzb vss vss sky130_fd_pr__nfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpzc2 vss pzb vss vss sky130_fd_pr__nfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpzc3 vss pzb vss vss sky130_fd_pr__nfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* anchor: pz tied to the mirror's own gate through about 40 Mohm, so that copy A and copy B,
* and both sides of the mirror, see the same drain voltages. The small current that the anchor
* returns into pzb closes a slow loop that takes out the mismatch between copies and mirror.
xry00 pzb vss ry00 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry01 ry00 vss ry01 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry02 ry01 vss ry02 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry03 ry02 vss ry03 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry04 ry03 vss ry04 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry05 ry04 vss ry05 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry06 ry05 vss ry06 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry07 ry06 vss ry07 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry08 ry07 vss ry08 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry09 ry08 vss ry09 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry10 ry09 vss ry10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry11 ry10 vss ry11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry12 ry11 vss ry12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry13 ry12 vss ry13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry14 ry13 vss ry14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry15 ry14 vss ry15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry16 ry15 vss ry16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry17 ry16 vss ry17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry18 ry17 vss ry18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry19 ry18 vss ry19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry20 ry19 vss ry20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry21 ry20 vss ry21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry22 ry21 vss ry22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry23 ry22 vss ry23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry24 ry23 vss ry24 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry25 ry24 vss ry25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry26 ry25 vss ry26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry27 ry26 vss ry27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry28 ry27 vss ry28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry29 ry28 vss ry29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry30 ry29 vss ry30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry31 ry30 vss ry31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry32 ry31 vss ry32 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry33 ry32 vss ry33 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry34 ry33 vss ry34 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry35 ry34 vss ry35 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry36 ry35 vss ry36 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry37 ry36 vss ry37 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry38 ry37 vss ry38 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry39 ry38 vss ry39 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry40 ry39 vss ry40 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry41 ry40 vss ry41 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry42 ry41 vss ry42 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry43 ry42 vss ry43 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry44 ry43 vss ry44 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry45 ry44 vss ry45 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry46 ry45 vss ry46 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry47 ry46 vss ry47 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry48 ry47 vss ry48 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry49 ry48 vss ry49 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry50 ry49 vss ry50 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry51 ry50 vss ry51 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry52 ry51 vss ry52 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry53 ry52 vss ry53 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry54 ry53 vss ry54 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry55 ry54 vss ry55 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry56 ry55 vss ry56 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry57 ry56 vss ry57 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry58 ry57 vss ry58 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry59 ry58 vss ry59 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry60 ry59 vss ry60 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry61 ry60 vss ry61 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry62 ry61 vss ry62 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry63 ry62 vss ry63 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry64 ry63 vss ry64 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry65 ry64 vss ry65 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry66 ry65 vss ry66 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry67 ry66 vss ry67 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry68 ry67 vss ry68 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry69 ry68 vss ry69 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry70 ry69 vss ry70 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry71 ry70 vss ry71 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry72 ry71 vss ry72 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry73 ry72 vss ry73 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry74 ry73 vss ry74 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry75 ry74 vss ry75 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry76 ry75 vss ry76 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry77 ry76 vss ry77 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry78 ry77 vss ry78 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry79 ry78 vss ry79 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry80 ry79 vss ry80 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry81 ry80 vss ry81 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry82 ry81 vss ry82 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry83 ry82 vss ry83 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry84 ry83 vss ry84 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry85 ry84 vss ry85 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry86 ry85 vss ry86 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry87 ry86 vss ry87 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry88 ry87 vss ry88 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry89 ry88 vss ry89 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry90 ry89 vss ry90 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry91 ry90 vss ry91 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry92 ry91 vss ry92 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry93 ry92 vss ry93 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry94 ry93 vss ry94 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry95 ry94 vss pz vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DC block into the differentiator node, 20 pF
xcb_0 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_1 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_2 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_3 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_4 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_5 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_6 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
xcb_7 mid pz sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40

* integrator feedback
* C2 1.24 pF, matches R2 C2 to R1 C1, bottom plate on the driven side
Xc2 sum fb sky130_fd_pr__cap_mim_m3_1 w=24.72 l=24.72
* R2 is 33 units (8.25 R1), so that the gain at ss_cold with 0.5 nA, where Rf's faster decay
* costs 18%, stays clear of 15 mV/fC
Xr2_0 fb r2_0 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_1 r2_0 r2_1 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_28 r2_27 r2_28 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_29 r2_28 r2_29 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_30 r2_29 r2_30 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_31 r2_30 r2_31 vss sky130_fd_pr__res_high_po_0p35 l=34.7
Xr2_32 r2_31 sum vss sky130_fd_pr__res_high_po_0p35 l=34.7

* estimated wire loads
Cw_sum sum vss 20f
Cw_out out vss 20f
Cw_mid mid vss 10f
.ends shaper_slow
