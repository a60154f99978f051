* int_ota integrator loop ac
vdd vdda 0 {vdd}
ib vdda ib 1u
vcm vcm 0 {vdd/2}

* hold the integrating phase
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

x1 vdda 0 ib vcm inp inn outp outn p1 p1b p2 p2b int_ota

* servo the held CMFB node
* With P1 held the sense node floats at DC; this sets it where the clocked loop settles,
* sense node = bias diode + (output CM - VCM). The 1G resistor leaves the differential loop untouched.
ecm1 cmmid ib outp vcm 0.5
ecm2 cmset cmmid outn vcm 0.5
rcm cmset x1.cmfb 1g

* integrator feedback
cip outp sumn 1.4p
cin outn sump 1.4p
csp sump 0 1.4p
csn sumn 0 1.4p
clp outp 0 1p
cln outn 0 1p

* give the integrating caps a DC path
rip outp sumn 1g
rin outn sump 1g

* break the loop at the gates
vbreakp inp sump dc 0 ac 0.5
vbreakn inn sumn dc 0 ac -0.5

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}

.control
set num_threads=1
op
print v(outp) v(outn) v(x1.cmfb)
let idd_ua = -i(vdd)*1e6
print idd_ua
ac dec 20 1 1g

* form open-loop gain and loop gain
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let loop = -(v(sump)-v(sumn))/(v(inp)-v(inn))
meas ac dc_gain_db find vdb(gain) at=1
meas ac unity_hz when vdb(loop)=0
meas ac loop_phase find vp(loop) when vdb(loop)=0
let pm_deg = 180 + loop_phase*180/pi
print dc_gain_db unity_hz pm_deg
.endc
.end
