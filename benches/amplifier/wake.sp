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

* both outputs are held at vss while vhold is high, asleep in the first run and awake in the second
vhold hold 0 pwl(0 1 5u 1 5.01u 0)
sholdp outp 0 hold 0 clamp
sholdn outn 0 hold 0 clamp
.model clamp sw vt=0.5 ron=1k roff=1e15

xdut inp inn outp outn vdd vss vocm ib cmo cmo pd amplifier

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss is an error
optran 1 1 1 0 0 0
tran 1n 15u 0 5n
let vd = v(outp)-v(outn)
let supply = -i(vdd)
meas tran vd_end find vd at=15u
meas tran supply_end find supply at=15u
let idd_ua = supply_end*1e6
if idd_ua > 1000
  echo "Error: false start, $&idd_ua uA from vdd is more than 1 mA after the release"
  quit 1
end
* settling is the last exit from a band of 1 % of the 400 mV input around the final value
let outside = abs(vd-vd_end)-0.004
meas tran t_settle when outside=0 cross=last
let settle_us = (t_settle-5u)*1e6
print idd_ua settle_us

* Awake with both outputs held at vss, the buffer sits in its second operating point, with the input pair off
* and the fold outputs high. The run is void unless the outputs leave it once they are let go at 2 us.
alter @vpd[pwl] = [ 0 0 1u 0 ]
alter @vhold[pwl] = [ 0 1 2u 1 2.01u 0 ]
tran 1n 10u 0 5n
let vd_held = v(outp)-v(outn)
meas tran vd_held_end find vd_held at=10u
let held_outside = abs(vd_held-vd_held_end)-0.004
meas tran t_exit when held_outside=0 cross=last
let exit_us = (t_exit-2u)*1e6
if abs(vd_held_end-tran1.vd_end) > 0.004
  echo "Error: the buffer stays at $&vd_held_end V once its outputs are let go, not at $&tran1.vd_end V"
  quit 1
end
print exit_us
.endc

.end
