amplifier common-mode step, unity-gain buffer, 50 mV on vocm across 1.65 V

.param vcm=1.65 iref=10u

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
vocm vocm 0 pwl(0 {vcm-0.025} 50n {vcm-0.025} 51n {vcm+0.025})
vpd pd 0 0

* ib from a pfet mirror on the block's vdd; its input branch takes iref from its own supply
iref ibd 0 {iref}
xmirror_in ibd ibd vbias vbias sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1
xmirror_out ib ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1

* each output drives the opposite input, so the input common mode follows the output common mode
einp inp 0 outn 0 1
einn inn 0 outp 0 1
cloadp outp 0 2p
cloadn outn 0 2p

* node sets from the sizing estimate, as printed by python -m almar nodesets
.nodeset v(outp)={1.650} v(outn)={1.650} v(xdut.o1)={0.924+0.086*(vdd-3.3)} v(xdut.o2)={0.924+0.086*(vdd-3.3)}
+ v(xdut.avg)={1.650} v(xdut.gbn)={1.063+0.041*(vdd-3.3)} v(xdut.tail)={0.607-0.046*(vdd-3.3)}
+ v(xdut.tr)={0.606-0.046*(vdd-3.3)} v(xdut.ct)={0.429-0.030*(vdd-3.3)} v(xdut.n1)={0.411-0.021*(vdd-3.3)}
+ v(xdut.n2)={0.411-0.021*(vdd-3.3)} v(xdut.nc)={0.411-0.021*(vdd-3.3)} v(xdut.gcn)={1.449+0.034*(vdd-3.3)}
+ v(cmo)={0.974+0.048*(vdd-3.3)} v(xdut.gbp)={1.829+1.199*(vdd-3.3)} v(xdut.gcp)={1.099+1.675*(vdd-3.3)}
+ v(xdut.g3)={2.127+1.208*(vdd-3.3)} v(xdut.rd)={2.498+1.371*(vdd-3.3)} v(xdut.f1)={2.491+1.367*(vdd-3.3)}
+ v(xdut.f2)={2.491+1.367*(vdd-3.3)} v(xdut.ea)={1.800+1.209*(vdd-3.3)} v(xdut.eb)={1.800+1.209*(vdd-3.3)}
+ v(xdut.ls)={2.030+0.133*(vdd-3.3)}

xdut inp inn outp outn vdd vss vocm ib cmo cmo pd amplifier

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss is an error
optran 1 1 1 0 0 0
tran 0.1n 600n 0 0.2n
let vc = (v(outp)+v(outn))/2
meas tran vc_start find vc at=45n
meas tran vc_end find vc at=600n
* settling is the last exit from a band of 1 % of the 50 mV step around the final value
let outside = abs(vc-vc_end)-0.01*0.05
meas tran t_settle when outside=0 cross=last
let settle_ns = (t_settle-50n)*1e9
print settle_ns
.endc

.end
