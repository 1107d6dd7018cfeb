amplifier common-mode step, unity-gain buffer, 50 mV on vocm across 1.65 V

.param vcm=1.65 iref=10u

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
vocm vocm 0 pwl(0 {vcm-0.025} 50n {vcm-0.025} 51n {vcm+0.025})
.csparam vocm_start={vcm-0.025}
vpd pd 0 0

* ib from a pfet mirror on the block's vdd; its input branch takes iref from its own supply
iref ibd 0 {iref}
xmirror_in ibd ibd vbias vbias sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1
xmirror_out ib ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1

* each output drives the opposite input differentially, and the input common mode is held at vocm
einp inp vocm outn outp 0.5
einn inn vocm outp outn 0.5
cloadp outp 0 2p
cloadn outn 0 2p

xdut inp inn outp outn vdd vss vocm ib cmo cmo pd amplifier

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss is an error
optran 1 1 1 0 0 0
tran 0.1n 600n 0 0.2n
let vc = (v(outp)+v(outn))/2
let supply = -i(vdd)
meas tran vc_start find vc at=45n
meas tran vc_end find vc at=600n
meas tran supply_start find supply at=45n
let idd_ua = supply_start*1e6
if idd_ua > 1000
  echo "Error: false start, $&idd_ua uA from vdd is more than 1 mA"
  quit 1
end
if abs(vc_start-vocm_start) > 0.02
  echo "Error: false start, the output common mode starts at $&vc_start V, more than 20 mV from $&vocm_start V"
  quit 1
end
* settling is the last exit from a band of 1 % of the 50 mV step around the final value
let outside = abs(vc-vc_end)-0.01*0.05
meas tran t_settle when outside=0 cross=last
let settle_ns = (t_settle-50n)*1e9
print idd_ua settle_ns
.endc

.end
