* amplifier input-referred noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise in the phase-2 configuration, weighted for correlated double sampling.
.param gainsel=16 imbalance=0
.csparam tcds=25u unit=1.4p halfcycles=62

vdd vdda 0 {vdd}
vexc exc 0 dc {vdd} ac 1

* bridge
rb1 exc inp {5k*(1-imbalance)}
rb2 inp 0 {5k*(1+imbalance)}
rb3 exc inn {5k*(1+imbalance)}
rb4 inn 0 {5k*(1-imbalance)}

* hold phase 2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vrev reva 0 0
vrevb revab 0 {vdd}
vzero zero 0 0
vzerob zerob 0 {vdd}
vset settle 0 0
vsetb settleb 0 {vdd}
vg20 g20 0 {gainsel >= 20 ? vdd : 0}
vg20b g20b 0 {gainsel >= 20 ? 0 : vdd}
vg24 g24 0 {gainsel >= 24 ? vdd : 0}
vg24b g24b 0 {gainsel >= 24 ? 0 : vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias and common mode
xbias vdda 0 pd pdb vcm ib1 ib2 ib3 ib4 bias_gen
xd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xd3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xd4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

.include "$ROOT/spice/amp.sp"
xamp vdda 0 ib1 vcm inp inn aop aon p1 p1b p2 p2b p1d p1db p2d p2db reva revab zero zerob
+ g20 g20b g24 g24b settle settleb amp

* integrator 1 sampling capacitors
xsp1 aop p2 lp 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsp2 aop p2b lp vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xsn1 aon p2 ln 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsn2 aon p2b ln vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1
clp lp vcm 2.65p
cln ln vcm 2.65p

* give the floating nodes a DC path
* The inductors close the loop at DC only and add no noise.
lfp xamp.outn xamp.sump 1e9
lfn xamp.outp xamp.sumn 1e9
lbp xamp.xsc.bp vcm 1e9
lbn xamp.xsc.bn vcm 1e9
lbp20 xamp.xsc.bp20 vcm 1e9
lbn20 xamp.xsc.bn20 vcm 1e9
lbp24 xamp.xsc.bp24 vcm 1e9
lbn24 xamp.xsc.bn24 vcm 1e9

* set the CMFB hold node to its switched-capacitor steady state
ehold hold 0 vol='v(ib1) + (v(xamp.outp) + v(xamp.outn))/2 - v(vcm)'
rhold hold xamp.xota.ctrl 1e10 noisy=0

* thermometer for kT
rkt kt 0 1k
vkt kts 0 dc 0 ac 1
rkts kts kt 1e12 noisy=0

.nodeset v(xamp.outp)={vdd/2} v(xamp.outn)={vdd/2} v(xamp.sump)={vdd/2} v(xamp.sumn)={vdd/2}

.control
set num_threads=1
op
echo "vcm_v = $&v(vcm)"

* measure kT from a 1 kOhm resistor
noise v(kt) vkt lin 2 1k 2k
setplot noise1
let kt = onoise_spectrum[0]^2 / 4e3
set ktemp = $&kt

* weights of the two halves: 1 to 62 integrations each
let n = halfcycles
let average = sqrt((2*n + 1) / (3*n*(n + 1)))
set average = $&average

set spectrum = 3
foreach g 16 20 24
  alterparam gainsel = $g
  reset
  noise v(aop,aon) vexc dec 40 10 1g
  setplot noise$spectrum
  let next = $spectrum + 2
  set spectrum = $&next
  let f = frequency
  let s = onoise_spectrum^2

  * weight by double sampling 25 us apart, averaged above 40 kHz
  let w = 2 - 2*cos(2*pi*f*tcds)*(f lt 40e3)
  let total = integ(s*w)
  let last = length(f) - 1
  let ota_uv = 1e6 * sqrt(total[last]) / $g

  * add the sampled kT/C of the Cs array and of Cf
  let ktc_uv = 1e6 * sqrt(2 * $ktemp / ($g * unit) * (1 + 1/$g))
  let sample_uv = sqrt(ota_uv^2 + ktc_uv^2)
  let conversion_uv = sample_uv * $average
  set input_$g = $&conversion_uv
  echo "gain $g"
  print ota_uv ktc_uv sample_uv conversion_uv
end

* report the worst gain
echo "estimate from .noise: amplifier in phase 2 with double-sampling weights, plus kT/C"
echo "input_g16_uv = $input_16"
echo "input_g20_uv = $input_20"
echo "input_g24_uv = $input_24"
let input_uv = $input_16
if $input_20 > input_uv
  let input_uv = $input_20
end
if $input_24 > input_uv
  let input_uv = $input_24
end
print input_uv

* record the cost of the run
rusage all
.endc
.end
