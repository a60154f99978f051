* amp_ota loop gain in both amplifier phases
.param cs=34p cfb=1.4p cload1=2.4p cload2=4.4p lbig=1e9 cbig=1
vdd vdda 0 {vdd}
vss vss 0 0

* bias and VCM from the bias generator
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias vdda vss pd pdb vcm ibs1 ibs2 ib3 ib4 bias_gen
vib1 ibs1 ib1 0
vib2 ibs2 ib2 0
xd3 ib3 ib3 vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
xd4 ib4 ib4 vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1

* hold the CMFB in its sensing phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* phase 1: holding cap C3 closes the loop, wiring loads the output (with margin)
x1 vdda vss ib1 vcm inp1 inn1 outp1 outn1 p1 p1b p2 p2b amp_ota
cs1p sump1 0 {cs}
cs1n sumn1 0 {cs}
cf1p outn1 sump1 {cfb}
cf1n outp1 sumn1 {cfb}
cl1p outp1 0 {cload1}
cl1n outn1 0 {cload1}

* phase 2: Cf closes the loop, Cs1 and C3 load the output
x2 vdda vss ib2 vcm inp2 inn2 outp2 outn2 p1 p1b p2 p2b amp_ota
cs2p sump2 0 {cs}
cs2n sumn2 0 {cs}
cf2p outn2 sump2 {cfb}
cf2n outp2 sumn2 {cfb}
cl2p outp2 0 {cload2}
cl2n outn2 0 {cload2}

* break each loop at the OTA inputs
* A large L closes the loop at DC only and a large C injects the test signal.
lf1p outn1 sump1 {lbig}
lf1n outp1 sumn1 {lbig}
lb1p sump1 inp1 {lbig}
lb1n sumn1 inn1 {lbig}
ci1p tp inp1 {cbig}
ci1n tn inn1 {cbig}
lf2p outn2 sump2 {lbig}
lf2n outp2 sumn2 {lbig}
lb2p sump2 inp2 {lbig}
lb2n sumn2 inn2 {lbig}
ci2p tp inp2 {cbig}
ci2n tn inn2 {cbig}
vtp tp 0 dc 0 ac 0.5
vtn tn 0 dc 0 ac 0.5 180

* set the CMFB hold node to its switched-capacitor steady state
* The sense node has only capacitors at DC; this fixture stores VCM minus the bias gate voltage on it.
eh1 hold1 0 vol='v(ib1) + (v(outp1)+v(outn1))/2 - v(vcm)'
rh1 hold1 x1.ctrl 1e10
eh2 hold2 0 vol='v(ib2) + (v(outp2)+v(outn2))/2 - v(vcm)'
rh2 hold2 x2.ctrl 1e10

* start from the intended state
* Unity DC feedback also admits a latched state with all four nodes at ground.
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(inp1)={vdd/2} v(inn1)={vdd/2} v(sump1)={vdd/2} v(sumn1)={vdd/2}
.nodeset v(outp2)={vdd/2} v(outn2)={vdd/2} v(inp2)={vdd/2} v(inn2)={vdd/2} v(sump2)={vdd/2} v(sumn2)={vdd/2}

.control
set num_threads=1
op
let ib_ua = i(vib1)*1e6
let idd_ua = -i(vdd)*1e6
print ib_ua idd_ua v(vcm)
ac dec 40 1 1e9
let t1 = -(v(sump1)-v(sumn1))/(v(inp1)-v(inn1))
let t2 = -(v(sump2)-v(sumn2))/(v(inp2)-v(inn2))
let a1 = (v(outp1)-v(outn1))/(v(inp1)-v(inn1))
let t1db = db(t1)
let t2db = db(t2)
let a1db = db(a1)
let t1ph = 180*cph(t1)/pi
let t2ph = 180*cph(t2)/pi
meas ac dc_gain_db find a1db at=1
meas ac ugf1 when t1db=0 fall=1
meas ac ugf2 when t2db=0 fall=1
meas ac ph1 find t1ph when t1db=0 fall=1
meas ac ph2 find t2ph when t2db=0 fall=1
meas ac gbw when a1db=0 fall=1
let pm_phase1_deg = 180 + ph1
let pm_phase2_deg = 180 + ph2
let pm_deg = min(pm_phase1_deg, pm_phase2_deg)
let ugf_phase1_mhz = ugf1/1e6
let ugf_phase2_mhz = ugf2/1e6
let gbw_mhz = gbw/1e6
print pm_deg pm_phase1_deg pm_phase2_deg ugf_phase1_mhz ugf_phase2_mhz dc_gain_db gbw_mhz

* record the cost of the run
rusage all
.endc
.end
