* todzero model parameters: amplifier gain at each gain

.param ratio = 1.875e-3
.include "$ROOT/spice/amp.sp"
.include "$ROOT/benches/bridge.sp"

* step control
.option trtol=1 pivtol=1e-20

* supplies and bridge
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdda 10
cdec vdda 0 100p
vexc top 0 pwl(0 0 10u {vdd})
xbridge top 0 inp inn bridge ratio={ratio}

* phases, 100 ns non-overlap, delayed copies 50 ns later
vp1 sp1 0 pwl(0 0 50n 0 70n {vdd} 24.93u {vdd} 24.95u 0 50u 0) r=0
vp1b sp1b 0 pwl(0 {vdd} 50n {vdd} 70n 0 24.93u 0 24.95u {vdd} 50u {vdd}) r=0
vp1d sp1d 0 pwl(0 0 100n 0 120n {vdd} 24.98u {vdd} 25u 0 50u 0) r=0
vp1db sp1db 0 pwl(0 {vdd} 100n {vdd} 120n 0 24.98u 0 25u {vdd} 50u {vdd}) r=0
vp2 sp2 0 pwl(0 0 25.05u 0 25.07u {vdd} 49.93u {vdd} 49.95u 0 50u 0) r=0
vp2b sp2b 0 pwl(0 {vdd} 25.05u {vdd} 25.07u 0 49.93u 0 49.95u {vdd} 50u {vdd}) r=0
vp2d sp2d 0 pwl(0 0 25.1u 0 25.12u {vdd} 49.98u {vdd} 50u 0) r=0
vp2db sp2db 0 pwl(0 {vdd} 25.1u {vdd} 25.12u 0 49.98u 0 50u {vdd}) r=0
rp1 sp1 p1 1k
rp1b sp1b p1b 1k
rp1d sp1d p1d 1k
rp1db sp1db p1db 1k
rp2 sp2 p2 1k
rp2b sp2b p2b 1k
rp2d sp2d p2d 1k
rp2db sp2db p2db 1k

* release PD and settle for two cycles
vpd spd 0 pwl(0 0 10u {vdd} 15u {vdd} 15.02u 0)
vpdb spdb 0 pwl(0 0 15u 0 15.02u {vdd})
vset sset 0 pwl(0 {vdd} 125u {vdd} 125.02u 0)
vsetb ssetb 0 pwl(0 0 125u 0 125.02u {vdd})
rpd spd pd 1k
rpdb spdb pdb 1k
rset sset settle 1k
rsetb ssetb settleb 1k

* gain 16 in cycles 2 and 3, 20 in cycles 4 and 5, 24 in cycles 6 and 7
* Each gain changes as phase 2 starts, where the sequencer changes it.
vg20 sg20 0 pwl(0 0 175u 0 175.02u {vdd})
vg20b sg20b 0 pwl(0 {vdd} 175u {vdd} 175.02u 0)
vg24 sg24 0 pwl(0 0 275u 0 275.02u {vdd})
vg24b sg24b 0 pwl(0 {vdd} 275u {vdd} 275.02u 0)
rg20 sg20 g20 1k
rg20b sg20b g20b 1k
rg24 sg24 g24 1k
rg24b sg24b g24b 1k

* static controls
vrev reva 0 0
vrevb revab 0 {vdd}
vzero zero 0 0
vzerob zerob 0 {vdd}

* bias and common mode
xbias vdda 0 pd pdb vcm ib1 ib2 ib3 ib4 bias_gen
xd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xd3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xd4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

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
save v(aop) v(aon) v(inp) v(inn)

* convert the bridge at both signs
* Each line gives the bridge output at the end of phase 1 of cycle k and the
* amplifier output at the end of its phase 2.
foreach input 1.875e-3 -1.875e-3
  alterparam ratio = $input
  reset
  tran 100n 400u 0 1u
  let tend = time[length(time) - 1]
  if tend lt 399.5e-6
    echo "transient stopped at $&tend s"
    quit 1
  end
  linearize v(aop) v(aon) v(inp) v(inn)
  let amp = v(aop) - v(aon)
  let bridge = v(inp) - v(inn)
  let k = 2
  while k le 7
    let isample = floor((k * 50e-6 + 24.9e-6) / 100e-9 + 0.5)
    let iend = floor((k * 50e-6 + 49.9e-6) / 100e-9 + 0.5)
    let a = amp[iend]
    let b = bridge[isample]
    echo "amplifier $input cycle $&k amp $&a bridge $&b"
    let k = k + 1
  end
  rusage all
end
.endc
.end
