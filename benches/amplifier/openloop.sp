amplifier open-loop gain, buffer operating point through 1 TH inductors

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

* the loop is closed at DC only, so the operating point is the buffer's and every frequency sees the open loop
efeedp feedp vocm outn outp 0.5
efeedn feedn vocm outp outn 0.5
lfeedp feedp inp 1e12
lfeedn feedn inn 1e12
cdrivep inp drivep 1
cdriven inn driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180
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
* a DC solution leaves no voltage across the inductors; ngspice's transient fallback does
let across = max(abs(v(inp)-v(feedp)), abs(v(inn)-v(feedn)))
if across > 1e-6
  echo "Error: the DC solution did not converge, $&across V across a feedback inductor"
  quit 1
end
ac dec 40 0.1 1e9
let loop = (v(outp)-v(outn))/(v(inp)-v(inn))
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
