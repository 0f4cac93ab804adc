* mastrel fast shaper
.subckt shaper_fast in out fb vref ibias vdd vss

* bias
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode
Xbias_n pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA to the PMOS diode
Xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that the tail sits in weak inversion with a low saturation voltage
Xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=2 ad=111.36 as=111.36 pd=768.58 ps=768.58 $ 24 uA tail, for the OTA speed that the 0.3 us peaking needs

* OTA
* PMOS pair, so that its tail hangs from vdd with room to spare at ss_cold; wide, for weak
* inversion and the lowest V_SG
Xin_ref mirror vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=3 ad=46.4 as=46.4 pd=320.58 ps=320.58
Xin_sum out sum tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=3 ad=46.4 as=46.4 pd=320.58 ps=320.58
* long lvt mirror, L=8 keeps the systematic offset small
Xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xload_out out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58

* differentiator
* C1 10.6 pF, sets 0.3 us peaking with R1 and the 1.5 kohm source, bottom plates on the driven input
Xc1_0 mid in sky130_fd_pr__cap_mim_m3_1 w=51.40 l=51.40
Xc1_1 mid in sky130_fd_pr__cap_mim_m3_1 w=51.40 l=51.40
* R1 21 kohm in two units
* R1 and R2 share one 10.3 kohm unit, so the gain is a ratio of unit counts
Xr1_0 mid r1_0 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr1_1 r1_0 sum vss sky130_fd_pr__res_high_po_0p35 l=9.6

* integrator feedback
* C2 0.86 pF is the smallest plate the 20 um rule allows, bottom plate on the driven side
Xc2 sum fb sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55
* R2 is 21 units (10.5 R1), short of R1 C1 / C2 because the OTA's own delay and the preamplifier's
* rise already add to the peaking
Xr2_0 fb r2_0 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_1 r2_0 r2_1 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po_0p35 l=9.6
Xr2_20 r2_19 sum vss sky130_fd_pr__res_high_po_0p35 l=9.6

* estimated wire loads
Cw_sum sum vss 20f
Cw_out out vss 20f
Cw_mid mid vss 10f
.ends shaper_fast
