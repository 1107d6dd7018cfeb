amplifier input-referred noise, unity-gain buffer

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

* each output drives the opposite input, and sig adds half of the differential test signal to each side
einp inp sigp outn 0 1
einn inn sign outp 0 1
esigp sigp 0 sig 0 0.5
esign sign 0 sig 0 -0.5
vsig sig 0 dc 0 ac 1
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
op
* powers rather than roots, so that a negative contribution keeps its sign
set sqrnoise
noise v(outp,outn) vsig dec 20 1 1meg 1
noise v(outp,outn) vsig lin 1 1k 1k 1
let total_power = noise2.inoise_total
let switch_total_power = noise2.inoise_total.m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5
let density_power = noise3.inoise_spectrum
let gain_power = noise3.onoise_spectrum/density_power
let switch_density_power = noise3.onoise.m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5/gain_power
* the kit's fully-on switch can make the noise power negative, and such a total voids the run
if total_power > 0
  let density_1k_nv = 1e9*sqrt(density_power)
  let total_uv = 1e6*sqrt(total_power)
  let switch_1k_nv = 1e9*switch_density_power/sqrt(abs(switch_density_power)+1e-60)
  let switch_total_uv = 1e6*switch_total_power/sqrt(abs(switch_total_power)+1e-60)
  print density_1k_nv total_uv switch_1k_nv switch_total_uv
else
  echo "Error: the input-referred noise power is not positive"
  print total_power
end
.endc

.end
