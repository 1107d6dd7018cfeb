amplifier power-down current, unity-gain buffer with pd high and ib fed

.param vcm=1.65 iref=10u

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
vocm vocm 0 {vcm}
vpd pd 0 {vdd}

* ib from a pfet mirror on the block's vdd; its input branch takes iref from its own supply
iref ibd 0 {iref}
xmirror_in ibd ibd vbias vbias sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1
xmirror_out ib ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1

* each output drives the opposite input, so the input common mode follows the output common mode
einp inp 0 outn 0 1
einn inn 0 outp 0 1
cloadp outp 0 2p
cloadn outn 0 2p

xdut inp inn outp outn vdd vss vocm ib cmo cmo pd amplifier

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss is an error
optran 1 1 1 0 0 0
op
* the whole current from vdd, the mirror's output branch included
let idd_na = -i(vdd)*1e9
* the kit's PMOS reports a positive drain current where it sources into its drain node
let mirror_na = @m.xmirror_out.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let reference_na = -i(vbias)*1e9
print idd_na mirror_na reference_na
.endc

.end
