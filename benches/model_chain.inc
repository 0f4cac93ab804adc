* mastrel model blocks: preamplifier with its bias cells, detector and slow shaper
* The fast shaper is stood in for by its input network, C1 and R1 into its virtual ground.
vdd vdd 0 {vdd}
vpor por 0 0
vpor_n por_n 0 {vdd}
xpre in amp amp out vgrf nsink vbpf vcn vfsf por por_n vdd 0 preamp
xpbias ibias_pre nsink vbpf vcn vfsf por por_n vdd 0 pbias
xrf vgrf ibias_rf irep vdd 0 rfbias
xslow out slow slow vref ibias_slow vdd 0 shaper_slow

* loads of out and slow as in the channel
cw_out out 0 30f
xfast_c1_0 fast_mid out sky130_fd_pr__cap_mim_m3_1 w=45.10 l=45.10
xfast_c1_1 fast_mid out sky130_fd_pr__cap_mim_m3_1 w=45.10 l=45.10
xfast_r1_0 fast_mid fast_r1 0 sky130_fd_pr__res_high_po_0p35 l=10.2
xfast_r1_1 fast_r1 0 0 sky130_fd_pr__res_high_po_0p35 l=10.2
cslow slow 0 1p
