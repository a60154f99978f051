* integrator 1 and comparator 1 as a first-order modulator
.include "$ROOT/spice/int1.sp"
.param u={0.37*vdd*4/53}
vsup vdda 0 pwl(0 0 10u {vdd})
vss vss 0 0

* bias and VCM
vpd pds 0 0
vpdb pdbs 0 {vdd}
rpd pds pd 1k
rpdb pdbs pdb 1k
xbias vdda vss pd pdb vcm ib1 ib2 ib3 ib4 bias_gen
xl2 ib2 ib2 vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
xl3 ib3 ib3 vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
xl4 ib4 ib4 vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1

* amplifier output and bridge references
vaop aops 0 {vdd/2+u/2}
vaon aons 0 {vdd/2-u/2}
raop aops aop 1k
raon aons aon 1k
vrefp refps 0 {vdd}
rrefp refps refp 1k
rrefn 0 refn 1k

* phases, 50 us cycle, 100 ns non-overlap, delayed copies 50 ns later
vp1 p1s 0 pulse(0 {vdd} 170n 20n 20n 24.81u 50u)
vp1b p1bs 0 pulse({vdd} 0 170n 20n 20n 24.81u 50u)
vp1d p1ds 0 pulse(0 {vdd} 220n 20n 20n 24.81u 50u)
vp1db p1dbs 0 pulse({vdd} 0 220n 20n 20n 24.81u 50u)
vp2 p2s 0 pulse(0 {vdd} 25.17u 20n 20n 24.81u 50u)
vp2b p2bs 0 pulse({vdd} 0 25.17u 20n 20n 24.81u 50u)
vp2d p2ds 0 pulse(0 {vdd} 25.22u 20n 20n 24.81u 50u)
vp2db p2dbs 0 pulse({vdd} 0 25.22u 20n 20n 24.81u 50u)
vstb stbs 0 pulse(0 {vdd} 25.17u 20n 20n 24.81u 50u)
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp1d p1ds p1d 1k
rp1db p1dbs p1db 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k
rp2d p2ds p2d 1k
rp2db p2dbs p2db 1k
rstb stbs stb 1k

* wake-up settling for cycles 0 and 1
vset sets 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
vsetb setbs 0 pwl(0 0 100u 0 100.02u {vdd})
rset sets settle 1k
rsetb setbs settleb 1k

* reset in phase 1 of cycles 0 to 2 and 9
vr1 r1s 0 pwl(0 0 170n 0 190n {vdd} 25u {vdd} 25.02u 0
+ 50.17u 0 50.19u {vdd} 75u {vdd} 75.02u 0
+ 100.17u 0 100.19u {vdd} 125u {vdd} 125.02u 0
+ 450.17u 0 450.19u {vdd} 475u {vdd} 475.02u 0)
vr1b r1bs 0 pwl(0 {vdd} 170n {vdd} 190n 0 25u 0 25.02u {vdd}
+ 50.17u {vdd} 50.19u 0 75u 0 75.02u {vdd}
+ 100.17u {vdd} 100.19u 0 125u 0 125.02u {vdd}
+ 450.17u {vdd} 450.19u 0 475u 0 475.02u {vdd})
rr1 r1s r1 1k
rr1b r1bs r1b 1k

* force +1 for the strobe after each reset and the phase 1 that follows
vf1 f1s 0 pwl(0 0 125.2u 0 125.22u {vdd} 175.2u {vdd} 175.22u 0
+ 475.2u 0 475.22u {vdd} 525.2u {vdd} 525.22u 0)
rf1 f1s f1 1k

* reverse the OTA at the start of phase 1 of cycle 6, without a reset
vrev revs 0 pwl(0 0 300.05u 0 300.07u {vdd})
vrevb revbs 0 pwl(0 {vdd} 300.05u {vdd} 300.07u 0)
rrev revs revi 1k
rrevb revbs revib 1k

* gain 24 from the second reset on, Cref of 5 units
vg24 g24s 0 pwl(0 0 450.05u 0 450.07u {vdd})
vg24b g24bs 0 pwl(0 {vdd} 450.05u {vdd} 450.07u 0)
rg24 g24s g24 1k
rg24b g24bs g24b 1k

xint vdda vss ib1 vcm aop aon refp refn v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db revi revib r1 r1b d1 d1b
+ g24 g24b settle settleb int1
xcmp vdda vss v1p v1n stb f1 d1 d1b comp

* Cs2 samples V1
xc2 c2tp c2tn v1p v1n vss vss vss vss vss vss vss vss vss int2_cap
rc2tp c2tp vcm 1k
rc2tn c2tn vcm 1k

.control
set num_threads=1
save v(vdda) v(v1p) v(v1n) v(d1) v(aop) v(aon) v(refp) v(refn) v(vcm) i(vsup)
tran 20n 650u uic
let tend = time[length(time) - 1]
if tend lt 649.9e-6
  echo "transient stopped at $&tend s"
  quit 1
end

* sample on a uniform 20 ns grid
linearize v(vdda) v(v1p) v(v1n) v(d1) v(aop) v(aon) v(refp) v(refn) v(vcm) i(vsup)
let isup = i(vsup)
let vcmlin = v(vcm)
let vdd_now = v(vdda)[1000]
let v1 = v(v1p) - v(v1n)
let ud = v(aop) - v(aon)
let rd = v(refp) - v(refn)
let dd = v(d1)

* compare each integrating phase 1 with V1 += u - D x Vr
compose cycles values 3 4 5 6 7 8 10 11 12
let n = length(cycles)
let worst = 0
let revstep = 0
let i = 0
while i < n
  let k = cycles[i]
  let iprev = floor((k * 50e-6 - 0.1e-6) / 20e-9 + 0.5)
  let inow = floor((k * 50e-6 + 49.9e-6) / 20e-9 + 0.5)
  let idec = floor((k * 50e-6 + 12.5e-6) / 20e-9 + 0.5)
  let iref = floor((k * 50e-6 + 24e-6) / 20e-9 + 0.5)
  let a = v1[iprev]
  let b = v1[inow]
  let c = ud[iprev]
  let e = rd[iref] * (4 + (k gt 9)) / 53
  let dsign = 2 * (dd[idec] gt vdd_now / 2) - 1
  let err = (b - (a + c - dsign * e)) * 1000
  echo "cycle $&k: v1 $&a -> $&b, u $&c, d $&dsign, vr $&e, error_mv $&err"
  if abs(err) gt worst
    let worst = abs(err)
  end
  if k eq 6
    let revstep = err
  end
  let i = i + 1
end
let v1_error_mv = worst
let v1_rev_error_mv = revstep
let cycles_compared = n
print v1_error_mv
print v1_rev_error_mv
print cycles_compared

* supply current and VCM over the last cycle
let idd_ua = -mean(isup[30000,32499]) * 1e6
let vcm_end = mean(vcmlin[30000,32499])
print idd_ua
print vcm_end

* record the cost of the run
rusage all
.endc
.end
