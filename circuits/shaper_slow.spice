* mastrel slow shaper
.subckt shaper_slow in out fb vref ibias vdd vss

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
