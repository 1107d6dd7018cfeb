amplifier common-mode rejection, unity-gain buffer, AC on the input common mode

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

* each output drives the opposite input differentially around vocm, and vcmin adds the same AC signal to both inputs
einp inp cmin outn outp 0.5
einn inn cmin outp outn 0.5
vcmin cmin vocm dc 0 ac 1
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
ac lin 1 1k 1k
* the buffer has unity differential gain, so the output's response is already referred to the input
let cmrr_response = abs(v(outp)-v(outn))
let cm_response = abs((v(outp)+v(outn))/2)

* A response under 1e-9 is the numerical floor of a symmetric circuit. It is printed under a _floor name that no
* row names, so sign-off reports such a row as not measured rather than met.
foreach figure cmrr cm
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
