* amplifier gain error
.param imbalance=2m
.param tcyc=50u
.csparam nominal = {gain}

* ramp the supplies
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdda 10
cdec vdda 0 100p
vexc exc 0 pwl(0 0 10u {vdd})

* bridge
rb1 exc inp {5k*(1-imbalance)}
rb2 inp 0 {5k*(1+imbalance)}
rb3 exc inn {5k*(1+imbalance)}
rb4 inn 0 {5k*(1-imbalance)}

* phases, 100 ns non-overlap, delayed copies 50 ns later
vp1 sp1 0 pwl(0 0 50n 0 70n {vdd} 24.93u {vdd} 24.95u 0 {tcyc} 0) r=0
vp1b sp1b 0 pwl(0 {vdd} 50n {vdd} 70n 0 24.93u 0 24.95u {vdd} {tcyc} {vdd}) r=0
vp1d sp1d 0 pwl(0 0 100n 0 120n {vdd} 24.98u {vdd} 25u 0 {tcyc} 0) r=0
vp1db sp1db 0 pwl(0 {vdd} 100n {vdd} 120n 0 24.98u 0 25u {vdd} {tcyc} {vdd}) r=0
vp2 sp2 0 pwl(0 0 25.05u 0 25.07u {vdd} 49.93u {vdd} 49.95u 0 {tcyc} 0) r=0
vp2b sp2b 0 pwl(0 {vdd} 25.05u {vdd} 25.07u 0 49.93u 0 49.95u {vdd} {tcyc} {vdd}) r=0
vp2d sp2d 0 pwl(0 0 25.1u 0 25.12u {vdd} 49.98u {vdd} {tcyc} 0) r=0
vp2db sp2db 0 pwl(0 {vdd} 25.1u {vdd} 25.12u 0 49.98u 0 {tcyc} {vdd}) r=0
rp1 sp1 p1 1k
rp1b sp1b p1b 1k
rp1d sp1d p1d 1k
rp1db sp1db p1db 1k
rp2 sp2 p2 1k
rp2b sp2b p2b 1k
rp2d sp2d p2d 1k
rp2db sp2db p2db 1k

* release PD, settle for two cycles, reverse in phase 2 of cycle 5
vpd spd 0 pwl(0 0 10u {vdd} 15u {vdd} 15.02u 0)
vpdb spdb 0 pwl(0 0 15u 0 15.02u {vdd})
vset sset 0 pwl(0 {vdd} 125u {vdd} 125.02u 0)
vsetb ssetb 0 pwl(0 0 125u 0 125.02u {vdd})
vrev srev 0 pwl(0 0 275u 0 275.02u {vdd})
vrevb srevb 0 pwl(0 {vdd} 275u {vdd} 275.02u 0)
rpd spd pd 1k
rpdb spdb pdb 1k
rset sset settle 1k
rsetb ssetb settleb 1k
rrev srev reva 1k
rrevb srevb revab 1k

* static controls
vzero szero 0 0
vzerob szerob 0 {vdd}
vg20 sg20 0 {gain >= 20 ? vdd : 0}
vg20b sg20b 0 {gain >= 20 ? 0 : vdd}
vg24 sg24 0 {gain >= 24 ? vdd : 0}
vg24b sg24b 0 {gain >= 24 ? 0 : vdd}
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
save v(aop) v(aon) v(inp) v(inn) v(vcm)

* run both imbalances
foreach sign 1 -1
  alterparam imbalance = {$sign*2m}
  reset
  tran 20n 400u
  let vout = v(aop) - v(aon)
  let vin = v(inp) - v(inn)
  meas tran out3 find vout at=199.9u
  meas tran out4 find vout at=249.9u
  meas tran in4 find vin at=224.9u
  meas tran out6 find vout at=349.9u
  meas tran out7 find vout at=399.9u
  meas tran in7 find vin at=374.9u
  meas tran vcm4 find v(vcm) at=249.9u
  set out3_$sign = $&out3
  set out4_$sign = $&out4
  set in4_$sign = $&in4
  set out6_$sign = $&out6
  set out7_$sign = $&out7
  set in7_$sign = $&in7
  echo "vcm_v = $&vcm4"
end

* gain from the difference, so offset cancels
let gain0 = ($out4_1 - $out4_-1) / ($in4_1 - $in4_-1)
let gain1 = ($out7_1 - $out7_-1) / ($in7_1 - $in7_-1)
let error_rev0_pct = 100 * (gain0 / nominal - 1)
let error_rev1_pct = 100 * (gain1 / nominal - 1)
let error_pct = 100 * ((gain0 + gain1) / (2 * nominal) - 1)

* compare with the cycle before, after settling and after the reversal
let gain3 = ($out3_1 - $out3_-1) / ($in4_1 - $in4_-1)
let gain6 = ($out6_1 - $out6_-1) / ($in7_1 - $in7_-1)
let settle_ppm = 1e6 * (gain0 / gain3 - 1)
let reversal_ppm = 1e6 * (gain1 / gain6 - 1)
let offset_rev0_mv = 1e3 * ($out4_1 + $out4_-1) / 2
let offset_rev1_mv = 1e3 * ($out7_1 + $out7_-1) / 2
print gain0 gain1 settle_ppm reversal_ppm offset_rev0_mv offset_rev1_mv
print error_rev0_pct error_rev1_pct
print error_pct

* record the cost of the run
rusage all
.endc
.end
