amplifier differential step, unity-gain buffer, 400 mV from -200 mV to +200 mV

.param vcm=1.65 iref=10u

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
vocm vocm 0 {vcm}
vpd pd 0 0

* ib from a pfet mirror on the block's vdd; its input branch takes iref from its own supply
iref ibd 0 {iref}
xmirror_in ibd ibd vbias vbias sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1
xmirror_out ib ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1

* each output drives the opposite input differentially around vocm, and sig adds half of the test signal to each side
einp inp sigp outn outp 0.5
einn inn sign outp outn 0.5
esigp sigp vocm sig 0 0.5
esign sign vocm sig 0 -0.5
vsig sig 0 pwl(0 -0.2 50n -0.2 51n 0.2)
cloadp outp 0 2p
cloadn outn 0 2p

xdut inp inn outp outn vdd vss vocm ib cmo cmo pd amplifier

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss is an error
optran 1 1 1 0 0 0
tran 0.1n 600n 0 0.2n
let vd = v(outp)-v(outn)
let vc = (v(outp)+v(outn))/2
let supply = -i(vdd)
meas tran vd_start find vd at=45n
meas tran vd_end find vd at=600n
meas tran vc_start find vc at=45n
meas tran supply_start find supply at=45n
let idd_ua = supply_start*1e6
if idd_ua > 1000
  echo "Error: false start, $&idd_ua uA from vdd is more than 1 mA"
  quit 1
end
if abs(vd_start+0.2) > 0.01
  echo "Error: false start, the differential output starts at $&vd_start V, more than 10 mV from -0.2 V"
  quit 1
end
let swing = vd_end-vd_start
let slope = abs(deriv(vd))
meas tran slope_max max slope from=50n to=600n
let slew_v_per_us = slope_max/1e6
* settling is the last exit from a band of 1 % of the step around the final value
let outside = abs(vd-vd_end)-0.01*abs(swing)
meas tran t_settle when outside=0 cross=last
let settle_ns = (t_settle-50n)*1e9
meas tran vc_high max vc from=50n to=600n
meas tran vc_low min vc from=50n to=600n
let kick_up = abs(vc_high-vc_start)
let kick_down = abs(vc_low-vc_start)
let cm_kick_mv = 1e3*(kick_up+kick_down+abs(kick_up-kick_down))/2
print idd_ua slew_v_per_us settle_ns cm_kick_mv
.endc

.end
