amplifier supply rejection, unity-gain buffer, AC ripple on vdd and then on vss

.param vcm=1.65 iref=10u

vdd vdd 0 dc {vdd} ac 1
vss vss 0 dc 0 ac 0
* the mirror's input branch rides the same ripple, as it would on the block's own rail
vbias vbias 0 dc {vdd} ac 1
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
if idd_ua > 1000
  echo "Error: false start, $&idd_ua uA from vdd is more than 1 mA"
  quit 1
end
print idd_ua

* ripple on vdd and the mirror's input branch
ac lin 1 1k 1k
let diff_vdd_response = abs(v(outp)-v(outn))
let cm_vdd_response = abs((v(outp)+v(outn))/2)

* ripple on vss alone
alter vdd acmag=0
alter vbias acmag=0
alter vss acmag=1
ac lin 1 1k 1k
let diff_vdd_response = ac1.diff_vdd_response
let cm_vdd_response = ac1.cm_vdd_response
let diff_vss_response = abs(v(outp)-v(outn))
let cm_vss_response = abs((v(outp)+v(outn))/2)

* worse of the two rails
let diff_response = (diff_vdd_response+diff_vss_response+abs(diff_vdd_response-diff_vss_response))/2
let cm_response = (cm_vdd_response+cm_vss_response+abs(cm_vdd_response-cm_vss_response))/2

* A response under 1e-9 is the numerical floor of a symmetric circuit. It is printed under a _floor name that no
* row names, so sign-off reports such a row as not measured rather than met.
foreach figure diff_vdd diff_vss diff cm_vdd cm_vss cm
  let response = {$figure}_response
  if response < 1e-9
    let {$figure}_floor_db = -db(response+1e-10)
    print {$figure}_floor_db
  else
    let {$figure}_db = -db(response)
    print {$figure}_db
  end
end
.endc

.end
