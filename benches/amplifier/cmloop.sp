amplifier common-mode loop gain, Middlebrook voltage and current injection between cmo and cmg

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

* The differential loop is closed as in the buffer, but the input common mode is held at vocm. Where it
* follows the output common mode, the tail's output conductance closes a second, positive common-mode loop
* through the first stage, and the return ratio at the break no longer reads the common-mode loop alone.
einp inp vocm outn outp 0.5
einn inn vocm outp outn 0.5
cloadp outp 0 2p
cloadn outn 0 2p

* the loop runs from cmg through the sinks and the outputs to the error amplifier's diode at cmo
vinject cmg cmo dc 0 ac 1
iinject 0 cmg dc 0 ac 0

* node sets from the sizing estimate, as printed by python -m almar nodesets
.nodeset v(outp)={1.650} v(outn)={1.650} v(xdut.o1)={0.924+0.086*(vdd-3.3)} v(xdut.o2)={0.924+0.086*(vdd-3.3)}
+ v(xdut.avg)={1.650} v(xdut.gbn)={1.063+0.041*(vdd-3.3)} v(xdut.tail)={0.607-0.046*(vdd-3.3)}
+ v(xdut.tr)={0.606-0.046*(vdd-3.3)} v(xdut.ct)={0.429-0.030*(vdd-3.3)} v(xdut.n1)={0.411-0.021*(vdd-3.3)}
+ v(xdut.n2)={0.411-0.021*(vdd-3.3)} v(xdut.nc)={0.411-0.021*(vdd-3.3)} v(xdut.gcn)={1.449+0.034*(vdd-3.3)}
+ v(cmo)={0.974+0.048*(vdd-3.3)} v(xdut.gbp)={1.829+1.199*(vdd-3.3)} v(xdut.gcp)={1.099+1.675*(vdd-3.3)}
+ v(xdut.g3)={2.127+1.208*(vdd-3.3)} v(xdut.rd)={2.498+1.371*(vdd-3.3)} v(xdut.f1)={2.491+1.367*(vdd-3.3)}
+ v(xdut.f2)={2.491+1.367*(vdd-3.3)} v(xdut.ea)={1.800+1.209*(vdd-3.3)} v(xdut.eb)={1.800+1.209*(vdd-3.3)}
+ v(xdut.ls)={2.030+0.133*(vdd-3.3)}

xdut inp inn outp outn vdd vss vocm ib cmo cmg pd amplifier

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss is an error
optran 1 1 1 0 0 0
op
ac dec 40 0.1 1e9
let tv = -v(cmo)/v(cmg)
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 0.1 1e9
let ti = i(vinject)/(1-i(vinject))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=0.1
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_deg
print gain_db ugf_mhz pm_deg
.endc

.end
