* mastrel slow shaper
.subckt shaper_slow in out fb vref ibias vdd vss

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
* C1 10.1 pF, with R1 and the 1.5 kohm source sets 2.1 us peaking at tt, which leaves about
* equal room to ss_cold at 0.05 nA and ff_hot at 0.5 nA; bottom plates on the driven input
Xc1_0 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
Xc1_1 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
Xc1_2 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
Xc1_3 mid in sky130_fd_pr__cap_mim_m3_1 w=35.40 l=35.40
* R1 193 kohm in four units, about 25 e- of noise
* R1 and R2 share one 48.3 kohm unit, so the gain is a ratio of unit counts
Xr1_0 mid r1_0 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr1_1 r1_0 r1_1 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr1_3 r1_2 sum vss sky130_fd_pr__res_high_po_0p35 l=47.5

* integrator feedback
* C2 0.82 pF, matches R2 C2 to R1 C1, bottom plate on the driven side
Xc2 sum fb sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2
* R2 is 49 units (12.25 R1), because Cf is 150 fF; the gain at ss_cold with 0.5 nA, where
* Rf's faster decay costs 15%, stays clear of 15 mV/fC
Xr2_0 fb r2_0 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_1 r2_0 r2_1 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_28 r2_27 r2_28 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_29 r2_28 r2_29 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_30 r2_29 r2_30 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_31 r2_30 r2_31 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_32 r2_31 r2_32 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_33 r2_32 r2_33 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_34 r2_33 r2_34 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_35 r2_34 r2_35 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_36 r2_35 r2_36 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_37 r2_36 r2_37 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_38 r2_37 r2_38 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_39 r2_38 r2_39 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_40 r2_39 r2_40 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_41 r2_40 r2_41 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_42 r2_41 r2_42 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_43 r2_42 r2_43 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_44 r2_43 r2_44 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_45 r2_44 r2_45 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_46 r2_45 r2_46 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_47 r2_46 r2_47 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_48 r2_47 r2_48 vss sky130_fd_pr__res_high_po_0p35 l=47.5
Xr2_49 r2_48 sum vss sky130_fd_pr__res_high_po_0p35 l=47.5

* estimated wire loads
Cw_sum sum vss 20f
Cw_out out vss 20f
Cw_mid mid vss 10f
.ends shaper_slow
