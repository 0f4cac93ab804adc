mastrel rfbias start-up: supply and bias currents ramped from zero, vgrf loaded by the preamplifier's Rf gate
.param tramp=10u tstop=400u ib=2u irp=1n

* supply and bench bias ramp together from zero in tramp, currents from vdd as in the channel
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ibias pwl(0 0 {tramp} {ib})
irep vdd irep pwl(0 0 {tramp} {irp})

xrf vgrf ibias irep vdd 0 rfbias

* load: the preamplifier's Rf, gate on vgrf, drain and source at its input level (vdd - 0.55 V at tt)
rpa vdd pin 55k
rpb pin 0 125k
xrfl pin vgrf pin pin sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_vgrf vgrf 0 5f

.tran 20n {tstop} 0 100n

.control
set num_threads=1
save v(vgrf) v(irep) v(xrf.copy) v(pin)
run
* final value, and whether it is final: drift over the last 50 us
let npts = length(time)
let vfin = v(vgrf)[npts - 1]
meas tran vgrf_350us find v(vgrf) at=350u
let drift = abs(vgrf_350us - vfin)
* last time after the 10 us ramp at which vgrf is out of a 5 mV band around its final value,
* interpolated between the two points around it
let dev = abs(v(vgrf) - vfin)
let out = (dev gt 5m) * (time gt 10u)
let idx = vecmax(out * vector(npts))
if drift < 0.5m
  echo "vgrf_final_v = $&vfin"
  if out[idx] > 0
    let t0 = time[idx]
    let t1 = time[idx + 1]
    let tleave = t0 + (dev[idx] - 5m) / (dev[idx] - dev[idx + 1]) * (t1 - t0)
    let vgrf_settle_us = (tleave - 10u) / 1u
  else
    let vgrf_settle_us = 0
  end
  echo "vgrf_settle_us = $&vgrf_settle_us"
else
  echo "vgrf is not settled at the end: it moved $&drift V over the last 50 us"
end
.endc
.end
