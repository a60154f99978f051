* amplifier wake-up from grounded nodes
.param imbalance=2m
.param tcyc=50u tclk=50u
.csparam nominal = 20

* ramp the supply with every node at 0 V
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdda 10
cdec vdda 0 100p
vexc exc 0 pwl(0 0 10u {vdd})

* bridge
rb1 exc inp {5k*(1-imbalance)}
rb2 inp 0 {5k*(1+imbalance)}
rb3 exc inn {5k*(1+imbalance)}
rb4 inn 0 {5k*(1-imbalance)}

* phases from 50 us, 100 ns non-overlap, delayed copies 50 ns later
vp1 sp1 0 pwl(0 0 50n 0 70n {vdd} 24.93u {vdd} 24.95u 0 {tcyc} 0) r=0 td={tclk}
vp1b sp1b 0 pwl(0 {vdd} 50n {vdd} 70n 0 24.93u 0 24.95u {vdd} {tcyc} {vdd}) r=0 td={tclk}
vp1d sp1d 0 pwl(0 0 100n 0 120n {vdd} 24.98u {vdd} 25u 0 {tcyc} 0) r=0 td={tclk}
vp1db sp1db 0 pwl(0 {vdd} 100n {vdd} 120n 0 24.98u 0 25u {vdd} {tcyc} {vdd}) r=0 td={tclk}
vp2 sp2 0 pwl(0 0 25.05u 0 25.07u {vdd} 49.93u {vdd} 49.95u 0 {tcyc} 0) r=0 td={tclk}
vp2b sp2b 0 pwl(0 {vdd} 25.05u {vdd} 25.07u 0 49.93u 0 49.95u {vdd} {tcyc} {vdd}) r=0 td={tclk}
vp2d sp2d 0 pwl(0 0 25.1u 0 25.12u {vdd} 49.98u {vdd} {tcyc} 0) r=0 td={tclk}
vp2db sp2db 0 pwl(0 {vdd} 25.1u {vdd} 25.12u 0 49.98u 0 {tcyc} {vdd}) r=0 td={tclk}
rp1 sp1 p1 1k
rp1b sp1b p1b 1k
rp1d sp1d p1d 1k
rp1db sp1db p1db 1k
rp2 sp2 p2 1k
rp2b sp2b p2b 1k
rp2d sp2d p2d 1k
rp2db sp2db p2db 1k

* release PD at 40 us, settle for eight cycles, then run normal phases
vpd spd 0 pwl(0 0 10u {vdd} 40u {vdd} 40.02u 0)
vpdb spdb 0 pwl(0 0 40u 0 40.02u {vdd})
vset sset 0 pwl(0 0 10u {vdd} 475u {vdd} 475.02u 0)
vsetb ssetb 0 pwl(0 0 475u 0 475.02u {vdd})
rpd spd pd 1k
rpdb spdb pdb 1k
rset sset settle 1k
rsetb ssetb settleb 1k

* gain 20, no reversal
vrev srev 0 0
vrevb srevb 0 pwl(0 0 10u {vdd})
vzero szero 0 0
vzerob szerob 0 pwl(0 0 10u {vdd})
vg20 sg20 0 pwl(0 0 10u {vdd})
vg20b sg20b 0 0
vg24 sg24 0 0
vg24b sg24b 0 pwl(0 0 10u {vdd})
rrev srev reva 1k
rrevb srevb revab 1k
rzero szero zero 1k
rzerob szerob zerob 1k
rg20 sg20 g20 1k
rg20b sg20b g20b 1k
rg24 sg24 g24 1k
rg24b sg24b g24b 1k

* bias and common mode
xbias vdda 0 pd pdb vcm ib1 ib2 ib3 ib4 bias_gen
xd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xd3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xd4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

.include "$ROOT/spice/amp.sp"
xamp vdda 0 ib1 vcm inp inn aop aon p1 p1b p2 p2b p1d p1db p2d p2db reva revab zero zerob
+ g20 g20b g24 g24b settle settleb amp

* hold the OTA nodes at ground until PD falls
xg1 xamp.outp pd 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xg2 xamp.outn pd 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xg3 xamp.sump pd 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xg4 xamp.sumn pd 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xg5 xamp.xota.ctrl pd 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* integrator 1 sampling capacitors
xsp1 aop p2 lp 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsp2 aop p2b lp vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xsn1 aon p2 ln 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsn2 aon p2b ln vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xrp1 lp p1 vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xrp2 lp p1b vcm vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xrn1 ln p1 vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xrn2 ln p1b vcm vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1
clp lp vcm 2.65p
cln ln vcm 2.65p

.control
set num_threads=1
save v(aop) v(aon) v(inp) v(inn) v(vcm) v(xamp.outp) v(xamp.outn) v(xamp.sump) v(xamp.sumn) v(xamp.xota.ctrl)
tran 20n 700u

* common mode at the end of settling and at the end
let outcm = (v(xamp.outp) + v(xamp.outn)) / 2
let cmerr = outcm - v(vcm)
meas tran out_cm_start_v find outcm at=39.9u
meas tran vcm_settled_v find v(vcm) at=474.9u
meas tran cm_cycle2 find cmerr at=149.9u
meas tran cm_cycle4 find cmerr at=249.9u
meas tran cm_cycle6 find cmerr at=349.9u
meas tran cm_settled find cmerr at=474.9u
meas tran cm_end find cmerr at=699.9u
let cm_error_mv = 1e3 * cm_end
let cm_settled_mv = 1e3 * cm_settled
let cm_cycle2_mv = 1e3 * cm_cycle2
let cm_cycle4_mv = 1e3 * cm_cycle4
let cm_cycle6_mv = 1e3 * cm_cycle6

* gain at the last two ends of phase 2
let vout = v(aop) - v(aon)
let vin = v(inp) - v(inn)
meas tran out_a find vout at=649.9u
meas tran out_b find vout at=699.9u
meas tran in_b find vin at=674.9u
let gain_measured = out_b / in_b
let gain_error_pct = 100 * (gain_measured / nominal - 1)
let step_ppm = 1e6 * (out_b / out_a - 1)
let gain_ok = (abs(gain_error_pct) lt 1) * (abs(step_ppm) lt 500)
print out_cm_start_v cm_cycle2_mv cm_cycle4_mv cm_cycle6_mv
print vcm_settled_v cm_settled_mv cm_error_mv
print gain_measured gain_error_pct step_ppm
print gain_ok

* record the cost of the run
rusage all
.endc
.end
