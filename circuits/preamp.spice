* mastrel charge-sensitive preamplifier
.subckt preamp in amp fb out pz pzb vgrf nsink vbpf vcn vfsf por por_n vdd vss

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
xrf in vgrf fb fb sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* pole-zero copies of Rf, same gate, source on amp, saturated on the drain side
* copy A carries C1/Cf times Rf's current into the slow shaper's differentiator; copy B,
* one unit, feeds the shaper's slow mirror that supplies copy A's standing current
xpza000 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza001 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza002 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza003 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza004 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza005 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza006 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza007 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza008 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza009 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza010 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza011 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza012 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza013 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza014 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza015 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza016 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza017 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza018 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza019 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza020 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza021 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza022 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza023 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza024 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza025 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza026 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza027 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza028 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza029 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza030 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza031 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza032 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza033 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza034 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza035 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza036 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza037 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza038 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza039 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza040 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza041 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza042 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza043 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza044 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza045 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza046 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza047 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza048 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza049 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza050 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza051 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza052 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza053 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza054 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza055 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza056 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza057 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza058 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza059 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza060 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza061 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza062 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza063 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza064 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza065 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza066 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza067 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza068 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza069 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza070 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza071 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza072 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza073 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza074 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza075 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza076 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza077 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza078 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza079 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza080 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza081 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza082 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza083 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza084 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza085 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza086 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza087 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza088 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza089 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza090 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza091 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza092 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza093 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza094 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza095 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza096 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza097 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza098 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpza099 pz vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpzb pzb vgrf amp amp sky130_fd_pr__nfet_01v8_lvt w=2.52 l=6 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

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
