* bias generator start-up
.param tramp=10u tpd=200u tpdlen=100u
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vdda 10
cdec vdda 0 100p

* drive power down from a logic-level source
vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd+100n} {vdd} {tpd+tpdlen} {vdd} {tpd+tpdlen+100n} 0)
vpdb pdbsrc 0 pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd+100n} 0 {tpd+tpdlen} 0 {tpd+tpdlen+100n} {vdd})
rpd pdsrc pd 1k
rpdb pdbsrc pdb 1k

x1 vdda 0 pd pdb vcm ib1 ib2 ib3 ib4 bias_gen

* load outputs with diode-connected NMOS
vsense ib1 ld1 0
xl1 ld1 ld1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xl2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xl3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xl4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
cvcm vcm 0 200f

.control
set num_threads=1
tran 20n 500u

* measure settling of IB1
let ib = i(vsense)
meas tran ifinal avg ib from=180u to=200u
meas tran irel avg ib from=480u to=500u
let err = abs(ib/ifinal - 1)
let errrel = abs(ib/irel - 1)
* Search from zero current so a crossing always exists, then clip to the ramp end
meas tran t_ramp_abs when err=0.05 cross=last from=0 to=200u
meas tran t_rel_abs when errrel=0.05 cross=last from=300u to=500u
let t_ramp = max((t_ramp_abs - 10u) * 1e6, 0)
let t_rel = (t_rel_abs - 300u) * 1e6
let t_start_us = max(t_ramp, t_rel)
let ib_ua = irel * 1e6

* measure operating point
meas tran vcm_final avg v(vcm) from=480u to=500u
meas tran isup avg i(vsup) from=480u to=500u
let idd_ua = -isup * 1e6
print t_ramp t_rel
print t_start_us
print ib_ua
print vcm_final
print idd_ua

* record the cost of the run
rusage all
.endc
.end
