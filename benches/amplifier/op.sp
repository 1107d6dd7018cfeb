amplifier operating point, unity-gain differential buffer at rest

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
op
let idd_ua = -i(vdd)*1e6
let reference_ua = -i(vbias)*1e6
let vocm_error_mv = ((v(outp)+v(outn))/2 - v(vocm))*1e3
let offset_mv = (v(outp)-v(outn))*1e3
if idd_ua > 1000
  echo "Error: false start, $&idd_ua uA from vdd is more than 1 mA"
  quit 1
end
print idd_ua reference_ua vocm_error_mv offset_mv
.endc

.end
