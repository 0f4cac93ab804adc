* mastrel charge-sensitive preamplifier
.subckt preamp in amp fb out vgrf nsink vbpf vcn vfsf por por_n vdd vss

* input device, 150 uA near weak inversion, area for 1/f noise
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58

* folding sink, 16 units of the reference
xmns01 fold nsink ns01 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns01 ns01 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns02 fold nsink ns02 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns02 ns02 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns03 fold nsink ns03 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns03 ns03 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns04 fold nsink ns04 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns04 ns04 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns05 fold nsink ns05 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns05 ns05 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns06 fold nsink ns06 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns06 ns06 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns07 fold nsink ns07 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns07 ns07 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns08 fold nsink ns08 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns08 ns08 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns09 fold nsink ns09 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns09 ns09 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns10 fold nsink ns10 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns10 ns10 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns11 fold nsink ns11 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns11 ns11 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns12 fold nsink ns12 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns12 ns12 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns13 fold nsink ns13 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns13 ns13 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns14 fold nsink ns14 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns14 ns14 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns15 fold nsink ns15 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns15 ns15 vss vss sky130_fd_pr__res_high_po_0p35 l=26
xmns16 fold nsink ns16 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrns16 ns16 vss vss sky130_fd_pr__res_high_po_0p35 l=26

* cascode and load
xmnc amp vcn fold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpl amp vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sets the loop crossover at 1 pF below the folding pole
xcc amp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* feedback network
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* weak inversion, source on the amp side, isolated p-well at its source
xrf in vgrf fb fb sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* reset switch across Cf and Rf, closed while por is asserted
* Minimum devices, so that the charge they return to `in` at release is a fraction of a fC.
* The complementary pair conducts from the bottom of the supply ramp up to the operating point.
* The PMOS is regular Vt: at ff_hot `in` sits only 0.31 V below its gate, and an lvt one
* leaked 9 pA, a fifth of the smallest leakage, around Rf.
xsrn in por fb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrp in por_n fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source follower, isolated p-well at its source
xmo vdd amp out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* low overdrive from its own diode, so the sink keeps its headroom at ss_cold
xmnf out vfsf vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends preamp
