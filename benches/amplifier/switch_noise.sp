amplifier series switch noise, unity-gain buffer, schematic only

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
vsig sig 0 dc 0 ac 1
cloadp outp 0 2p
cloadn outn 0 2p

xdut inp inn outp outn vdd vss vocm ib cmo cmo pd amplifier

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss is an error
optran 1 1 1 0 0 0
op
let idd_ua = -i(vdd)*1e6
if idd_ua > 1000
  echo "Error: false start, $&idd_ua uA from vdd is more than 1 mA"
  quit 1
end
print idd_ua
* powers rather than roots, so that a negative contribution keeps its sign
set sqrnoise
noise v(outp,outn) vsig dec 20 1 1meg 1
noise v(outp,outn) vsig lin 1 1k 1k 1
let switch_total_power = noise2.inoise_total.m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5
let gain_power = noise3.onoise_spectrum/noise3.inoise_spectrum
let switch_density_power = noise3.onoise.m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5/gain_power
* The kit gives the fully-on switch a negative thermal noise, so each root keeps the sign of its power.
let switch_1k_nv = 1e9*switch_density_power/sqrt(abs(switch_density_power)+1e-60)
let switch_total_uv = 1e6*switch_total_power/sqrt(abs(switch_total_power)+1e-60)
print switch_1k_nv switch_total_uv
.endc

.end
