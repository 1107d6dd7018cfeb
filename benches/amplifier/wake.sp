amplifier wake-up, unity-gain buffer with 400 mV differential input, pd released after 5 us

.param vcm=1.65 iref=10u

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
vocm vocm 0 {vcm}
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)

* ib from a pfet mirror on the block's vdd; its input branch takes iref from its own supply
iref ibd 0 {iref}
xmirror_in ibd ibd vbias vbias sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1
xmirror_out ib ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1

* each output drives the opposite input, and sig adds half of the differential test signal to each side
einp inp sigp outn 0 1
einn inn sign outp 0 1
esigp sigp 0 sig 0 0.5
esign sign 0 sig 0 -0.5
vsig sig 0 dc 0.4
cloadp outp 0 2p
cloadn outn 0 2p

xdut inp inn outp outn vdd vss vocm ib cmo cmo pd amplifier

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss is an error
optran 1 1 1 0 0 0
tran 1n 15u 0 5n
let vd = v(outp)-v(outn)
meas tran vd_end find vd at=15u
* settling is the last exit from a band of 1 % of the 400 mV input around the final value
let outside = abs(vd-vd_end)-0.004
meas tran t_settle when outside=0 cross=last
let settle_us = (t_settle-5u)*1e6
print settle_us
.endc

.end
