* mastrel charge-sensitive preamplifier
.subckt preamp in amp fb out vgrf nsink vbpf vfold vfsf por por_n vdd vss

* input device
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=1 ad=232 as=232 pd=1601 ps=1601 $ 156 uA near weak inversion, area for 1/f noise

* folding sinks, 16 units of the reference
* 0.37 V of poly under each unit keeps their noise and the reference noise they copy low;
* the folding node is held just high enough for it by the regulated cascode.
xmns01 fold nsink ns01 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns01 ns01 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns02 fold nsink ns02 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns02 ns02 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns03 fold nsink ns03 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns03 ns03 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns04 fold nsink ns04 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns04 ns04 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns05 fold nsink ns05 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns05 ns05 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns06 fold nsink ns06 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns06 ns06 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns07 fold nsink ns07 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns07 ns07 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns08 fold nsink ns08 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns08 ns08 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns09 fold nsink ns09 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns09 ns09 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns10 fold nsink ns10 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns10 ns10 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns11 fold nsink ns11 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns11 ns11 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns12 fold nsink ns12 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns12 ns12 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns13 fold nsink ns13 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns13 ns13 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns14 fold nsink ns14 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns14 ns14 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns15 fold nsink ns15 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns15 ns15 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmns16 fold nsink ns16 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit, wide for a low saturation voltage
xrns16 ns16 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA

* regulated cascode
* The gain stage holds the folding node at vfold, which raises the output resistance of the
* cascode and takes the input device's own output conductance out of the gain.
xmnc x vcg fold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 3.75 uA, weak inversion for a low saturation voltage
xmbr bd vfold bt vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native pair, its tail sits near the 0.7 V inputs
xmbf vcg fold bt vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native pair
xmbd bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror, wide so that its output keeps 100 mV at ss_cold
xmbo vcg bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror output
xmbt bt vfsf vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA tail, twice the follower-sink diode
* The stage is made slow on purpose: it must work up to about 100 kHz, where the output
* node's capacitance takes over, and its pole-zero pair must stay well below the crossover.
xcb1 vss vcg vss vss sky130_fd_pr__nfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 pF gate capacitor
xcb2 vss vcg vss vss sky130_fd_pr__nfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 pF gate capacitor

* load and compensation
xmpl x vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=8 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 3.75 uA, 1.5 times the reference PMOS; long and wide for gain with 0.3 V at ff_hot
xcc x vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ with the node's own 0.5 pF sets the crossover

* buffer to the feedback node
* Native followers keep the high-impedance node off the load on amp (Rf, the output
* follower's gate, the reset switch) and level-shift it by only 0.05 to 0.15 V, less at ff_hot
* where the load needs the room.
* Substrate bulk, as natives have no well.
xmf1 vdd x amp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.6 ps=200.6 $ one of four, 5 uA each, weak inversion
xmf2 vdd x amp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.6 ps=200.6 $ one of four, 5 uA each, weak inversion
xmf3 vdd x amp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.6 ps=200.6 $ one of four, 5 uA each, weak inversion
xmf4 vdd x amp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.6 ps=200.6 $ one of four, 5 uA each, weak inversion
xmfs1 fd1 nsink nf1 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit as the folding sinks
xrnf1 nf1 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA
xmfs2 fd2 nsink nf2 vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA unit as the folding sinks
xrnf2 nf2 vss vss sky130_fd_pr__res_high_po_0p35 l=36 $ 0.37 V at 10 uA

* reset mode, while por is asserted
* With `in` tied to amp through the reset switch the loop has no capacitive divider, and a
* follower-driven amp puts the switch and the detector in series as a second pole, which
* oscillated. So the followers' sinks are opened and x drives amp directly, as a one-stage
* amplifier that the detector capacitance compensates; the natives then carry no current.
xsf1 amp por_n fd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on at 10 uA with a few mV
xsf2 amp por_n fd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on at 10 uA with a few mV
xsxn x por amp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for little capacitance on x
xsxp x por_n amp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for an lvt PMOS

* feedback network
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=8.48 l=8.48 $ 150 fF: Rf Cf long enough for the slow peak at 0.5 nA, and more loop gain
* weak inversion, source on the amp side, isolated p-well at its source
xrf in vgrf fb fb sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1


* reset switch across Cf and Rf, closed while por is asserted
* Minimum devices, so that the charge they return to `in` at release is a fraction of a fC.
* The complementary pair conducts from the bottom of the supply ramp up to the operating point.
* The PMOS is regular Vt: at ff_hot `in` sits only 0.31 V below its gate, and an lvt one
* leaked 9 pA, a fifth of the smallest leakage, around Rf.
xsrn in por fb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrp in por_n fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source follower to the shapers, isolated p-well at its source
xmo vdd amp out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, short for a small gate load on amp
* low overdrive from its own diode, so the sink keeps its headroom at ss_cold
xmnf out vfsf vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA, four times the diode

.ends preamp
