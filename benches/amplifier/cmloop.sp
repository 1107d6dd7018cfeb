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

xdut inp inn outp outn vdd vss vocm ib cmo cmg pd amplifier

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
