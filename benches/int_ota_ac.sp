* int_ota loop gain in integrator 1, integrating and holding
vdd vdda 0 {vdd}
vss vss 0 0

* bias and VCM from the bias generator
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias vdda vss pd pdb vcm iba ibb ib3 ib4 bias_gen
xl3 ib3 ib3 vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
xl4 ib4 ib4 vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1

* amplifier output, references and held switch states
vaop aop 0 {vdd/2}
vaon aon 0 {vdd/2}
vrefp refp 0 {vdd}
vrefn refn 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* phase 1, integrating: Cs1 and Cref1 (D1 = 1) into the summing nodes
vota1 vdda vddota 0
xota1 vddota vss iba vcm ipa ina outpa outna hi lo lo hi int_ota
xsw1 vdda vss vcm aop aon refp refn hi lo lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi
+ tpa tna csbpa csbna crbpa crbna cxbpa cxbna spa sna v1pa v1na gpa gna outpa outna int1_sw
xcap1 tpa tna csbpa csbna crbpa crbna cxbpa cxbna spa sna v1pa v1na vss int1_cap

* phase 2, holding: Cs1 samples, Ci1 alone closes the loop
xota2 vdda vss ibb vcm ipb inb outpb outnb lo hi hi lo int_ota
xsw2 vdda vss vcm aop aon refp refn lo hi hi lo lo hi hi lo lo hi lo hi hi lo lo hi lo hi
+ tpb tnb csbpb csbnb crbpb crbnb cxbpb cxbnb spb snb v1pb v1nb gpb gnb outpb outnb int1_sw
xcap2 tpb tnb csbpb csbnb crbpb crbnb cxbpb cxbnb spb snb v1pb v1nb vss int1_cap

* comparator 1 on V1: reset in phase 1, strobed through phase 2
xcmpa vdda vss v1pa v1na lo lo da dba comp
xcmpb vdda vss v1pb v1nb hi lo db dbb comp

* hold the strobed latch decided
* The operating point finds the metastable state, which draws about 0.4 mA and
* would load V1 through the latch gain. The decided latch carries no current here.
vdecide vdda xcmpb.lp 0

* integrator 2 on V1: transferring in phase 1, Cs2 sampling V1 in phase 2
* Its summing nodes, OTA and output sit at VCM, which stands in for the virtual ground.
xsw3 vdda vss vcm v1pa v1na refp refn lo hi hi lo hi lo lo hi lo hi lo hi hi lo lo hi lo hi
+ t2pa t2na csb2pa csb2na crb2pa crb2na cxb2pa cxb2na vcm vcm vcm vcm vcm vcm vcm vcm int2_sw
xcap3 t2pa t2na csb2pa csb2na crb2pa crb2na cxb2pa cxb2na vcm vcm vcm vcm vss int2_cap
xsw4 vdda vss vcm v1pb v1nb refp refn hi lo lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi
+ t2pb t2nb csb2pb csb2nb crb2pb crb2nb cxb2pb cxb2nb vcm vcm vcm vcm vcm vcm vcm vcm int2_sw
xcap4 t2pb t2nb csb2pb csb2nb crb2pb crb2nb cxb2pb cxb2nb vcm vcm vcm vcm vss int2_cap

* hold the CMFB sense nodes with a DC fixture
* The sense node floats at DC. This fixture stands in for the clocked CMFB and
* sets it where that loop settles (bias diode plus output CM minus VCM). Through
* 1 GOhm on about 0.2 pF it acts on the common mode only, below about 1 kHz.
ecma cmseta 0 vol='v(iba) + (v(outpa) + v(outna))/2 - v(vcm)'
rcma cmseta xota1.cmfb 1g
ecmb cmsetb 0 vol='v(ibb) + (v(outpb) + v(outnb))/2 - v(vcm)'
rcmb cmsetb xota2.cmfb 1g

* close the integrators at DC only
* A resistor here would load the OTA output, whose own resistance is near 1 GOhm.
lspa v1pa spa 1e12
lsna v1na sna 1e12
lspb v1pb spb 1e12
lsnb v1nb snb 1e12

* give the floating plates a DC path
rcsba csbpa vcm 1g
rcrbb crbpb vcm 1g
rcsb2a csb2pa vcm 1g
rcrb2b crb2pb vcm 1g

* break each loop at the OTA gates
vbpa ipa gpa dc 0 ac 0.5
vbna ina gna dc 0 ac -0.5
vbpb ipb gpb dc 0 ac 0.5
vbnb inb gnb dc 0 ac -0.5

.nodeset v(outpa)={vdd/2} v(outna)={vdd/2} v(spa)={vdd/2} v(sna)={vdd/2}
.nodeset v(outpb)={vdd/2} v(outnb)={vdd/2} v(spb)={vdd/2} v(snb)={vdd/2}

.control
set num_threads=1
op
print v(outpa) v(outna) v(outpb) v(outnb) v(vcm) v(iba)
let decide_ua = i(vdecide) * 1e6
print v(xcmpb.ln) decide_ua
let idd_ua = -i(vdd) * 1e6
let ota_idd_ua = i(vota1) * 1e6
print idd_ua ota_idd_ua
ac dec 20 1 1g

* open-loop gain and loop gain of each configuration
let gain = (v(outpa) - v(outna)) / (v(ipa) - v(ina))
let loopa = -(v(gpa) - v(gna)) / (v(ipa) - v(ina))
let loopb = -(v(gpb) - v(gnb)) / (v(ipb) - v(inb))
meas ac dc_gain_db find vdb(gain) at=1
meas ac unity_int_hz when vdb(loopa)=0
meas ac phase_int find vp(loopa) when vdb(loopa)=0
meas ac unity_hold_hz when vdb(loopb)=0
meas ac phase_hold find vp(loopb) when vdb(loopb)=0
let pm_int_deg = 180 + phase_int * 180 / pi
let pm_hold_deg = 180 + phase_hold * 180 / pi
let pm_deg = min(pm_int_deg, pm_hold_deg)
print dc_gain_db unity_int_hz pm_int_deg unity_hold_hz pm_hold_deg pm_deg

* record the cost of the run
rusage all
.endc
.end
