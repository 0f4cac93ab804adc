* mastrel discriminator with 5-bit trim DAC
.subckt discriminator inp vth vref cal trim4 trim3 trim2 trim1 trim0 out ibias vdd vss

* bias
* 4 uA diode deep in weak inversion, so that the tail saturates well below 0.1 V
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* DAC feed, 1/7.6 of the 1 uA branch at equal L
Xref_sink pref ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xref_diode pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=7 ad=2.204 as=2.204 pd=15.78 ps=15.78
Xdac_feed dacbias pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC reference, eight units
Xdac_ref0 dacbias dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac_ref1 dacbias dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac_ref2 dacbias dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac_ref3 dacbias dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac_ref4 dacbias dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac_ref5 dacbias dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac_ref6 dacbias dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac_ref7 dacbias dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold mux
* The switches drive thr and its 4 pF (below), so they are lvt and ten times the minimum width;
* minimum ones lagged a ramp of vth by 1.4 us at ss_cold.
Xcal_inv_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcal_inv_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvth_n vth calb thr vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xvth_p vth cal thr vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.436 as=2.436 pd=17.38 ps=17.38
Xvref_n vref cal thr vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xvref_p vref calb thr vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.436 as=2.436 pd=17.38 ps=17.38

* input stage
* lvt NMOS pair because the threshold can sit at 0.6 V, where no PMOS pair fits at ss_cold
* wide for weak inversion and a low V_GS, so that the tail keeps 0.1 V above saturation with
* the inputs at 0.63 V at ss_cold; L = 1 rather than 2 halves the gate's load on fast
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
Xin_inp sumside inp tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
Xin_thr thrside thr tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
* Resistor loads, not a mirror, keep this stage's swing to a few hundred mV, so that it recovers
* within nanoseconds. With a mirror here the output swung rail to rail and took about 0.5 us to
* come back from rest at a few mV of overdrive, longer than a fast pulse stays above threshold.
* About 180 kohm a side gives a gain near 10 at 2 uA a side, 0.36 V below vdd at balance.
Xrl_inp0 vdd sumside_0 vss sky130_fd_pr__res_high_po_0p35 l=40
Xrl_inp1 sumside_0 sumside_1 vss sky130_fd_pr__res_high_po_0p35 l=40
Xrl_inp2 sumside_1 sumside_2 vss sky130_fd_pr__res_high_po_0p35 l=40
Xrl_inp3 sumside_2 sumside vss sky130_fd_pr__res_high_po_0p35 l=40
Xrl_thr0 vdd thrside_0 vss sky130_fd_pr__res_high_po_0p35 l=40
Xrl_thr1 thrside_0 thrside_1 vss sky130_fd_pr__res_high_po_0p35 l=40
Xrl_thr2 thrside_1 thrside_2 vss sky130_fd_pr__res_high_po_0p35 l=40
Xrl_thr3 thrside_2 thrside vss sky130_fd_pr__res_high_po_0p35 l=40

* thr is driven only through the mux's switches, so a pulse on inp moves it through the pair's
* gate capacitance. With minimum switches and no capacitor it moved by up to 4 mV at ss_cold and
* held back the decision. A run with the wide switches and no capacitor gave a pulse threshold
* error of 0.041 fC at ss_cold nominal, so about 4 pF is margin against the kick, not a need.
Xcthr thr vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* comparator stage, 4 uA
* thrside rises with inp, so it drives the mirror's diode side
Xcmp_tail cmptail ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 1:1 with the bias diode
Xcmp_a mirror thrside cmptail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ standard V_T, to leave the pair V_DS with its inputs near vdd; small, its offset divided by the input stage's gain
Xcmp_b first sumside cmptail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xcmp_a
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so that its offset stays small beside the pair's
Xload_mirror first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xload_diode

* second stage, 2.7 uA
* a short PMOS is enough because its offset is divided by the gain of the stages before it
Xgain_p second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgain_n second ibias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* L = 0.5 limits the crossover current while the comparator sits at its trip point
Xout_n out second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_p out second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit inverters, minimum size
Xinv4_n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv4_p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv3_n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv3_p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv2_n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv2_p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv1_n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv1_p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv0_n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv0_p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim DAC steering switches, minimum size
* Every unit sinks from one side of the load, so the difference is (2 x code - 32) units.
* The extra unit on the threshold side puts the zero at code 16.
Xsteer4_a sumside trim4 bit4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer4_b thrside trimb4 bit4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer3_a sumside trim3 bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer3_b thrside trimb3 bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer2_a sumside trim2 bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer2_b thrside trimb2 bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer1_a sumside trim1 bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer1_b thrside trimb1 bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer0_a sumside trim0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer0_b thrside trimb0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer_extra thrside vdd bitx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Half an LSB on the threshold side while cal is high, dumped to vdd otherwise. The search
* stops with the trip point up to one LSB above the baseline, so this centres the result.
Xsteer_half_a thrside cal bith vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer_half_b vdd calb bith vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit sinks, about 21 nA each
* L = 16 keeps the MSB step monotonic over mismatch
Xunit_x bitx dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit_h bith dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit0 bit0 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit1_0 bit1 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit1_1 bit1 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2_0 bit2 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2_1 bit2 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2_2 bit2 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2_3 bit2 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_0 bit3 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_1 bit3 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_2 bit3 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_3 bit3 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_4 bit3 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_5 bit3 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_6 bit3 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_7 bit3 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_0 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_1 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_2 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_3 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_4 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_5 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_6 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_7 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_8 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_9 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_10 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_11 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_12 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_13 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_14 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_15 bit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cthr thr vss 10f
Csumside sumside vss 20f
Cthrside thrside vss 20f
Cmirror mirror vss 10f
Cfirst first vss 10f
Cdacbias dacbias vss 20f

.ends discriminator
