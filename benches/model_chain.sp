* todzero model parameters: amplifier, both integrators and comparators

.param ratio = 1.875e-3
.include "$ROOT/spice/amp.sp"
.include "$ROOT/spice/int1.sp"
.include "$ROOT/spice/int2.sp"
.include "$ROOT/benches/bridge.sp"

* step control
.option trtol=1 pivtol=1e-20

* cycle timing
* The phases are those of the offset bench. PD falls at 35 us and cycles 0 and
* 1 settle. Cycle 2 ends a shorted-input conversion with REV = 1, as the
* channel enters its bridge conversion, so ZERO and REVA fall at its falling
* edge. Two halves at gain 20 follow, each a reset and 4 integrations, in
* cycles 3 to 7 and 8 to 12. REVA rises at the falling edge of cycle 7, since
* the tail cycle adds nothing that the fit needs.
.param period = 50u
.param half = 25u
.param start = 60u
.param edge = 20n
.param shift = 13n
.param open = 17n
.param late = 61n
.param close = 172n
.param revdelay = 81n
.param fall = {start + half}
.param first = {start + 3 * period}
.param second = {start + 8 * period}

* supplies and bridge
vsup vdda 0 pwl(0 0 10u {vdd})
vexc top 0 pwl(0 0 10u {vdd})
xbridge top 0 inp inn bridge ratio={ratio}

* phases with the clock generator's timing at tt
* The comparators strobe from P1D opening to P1D closing, as in the channel.
vp1 sp1 0 pulse(0 {vdd} {start + close} {edge} {edge} {half - close + open - edge} {period})
vp1b sp1b 0 pulse({vdd} 0 {start + close} {edge} {edge} {half - close + open - edge} {period})
vp1d sp1d 0 pulse(0 {vdd} {start + close} {edge} {edge} {half - close + open + late - edge} {period})
vp1db sp1db 0 pulse({vdd} 0 {start + close} {edge} {edge} {half - close + open + late - edge} {period})
vp2c sp2c 0 pulse(0 {vdd} {fall + close} {edge} {edge} {half - close + open - edge} {period})
vp2 sp2 sp2c pwl(0 0 10u {vdd} {start + open} {vdd} {start + open + edge} 0)
vp2bc sp2bc 0 pulse({vdd} 0 {fall + close} {edge} {edge} {half - close + open - edge} {period})
vp2b sp2b sp2bc pwl(0 0 10u {-vdd} {start + open} {-vdd} {start + open + edge} 0)
vp2dc sp2dc 0 pulse(0 {vdd} {fall + close} {edge} {edge} {half - close + open + late - edge} {period})
vp2d sp2d sp2dc pwl(0 0 10u {vdd} {start + open + late} {vdd} {start + open + late + edge} 0)
vp2dbc sp2dbc 0 pulse({vdd} 0 {fall + close} {edge} {edge} {half - close + open + late - edge} {period})
vp2db sp2db sp2dbc pwl(0 0 10u {-vdd} {start + open + late} {-vdd} {start + open + late + edge} 0)
rp1 sp1 p1 1k
rp1b sp1b p1b 1k
rp1d sp1d p1d 1k
rp1db sp1db p1db 1k
rp2 sp2 p2 1k
rp2b sp2b p2b 1k
rp2d sp2d p2d 1k
rp2db sp2db p2db 1k

* integrator 2 phases, idle in the second reset cycle
* A series source cancels each pulse of cycle 8 on exactly the same ramps.
vi2p1c si2p1c 0 pulse(0 {vdd} {start + close} {edge} {edge} {half - close + open - edge} {period})
vi2p1 si2p1 si2p1c pwl(0 0 {second + close} 0 {second + close + edge} {-vdd} {second + half + open} {-vdd} {second + half + open + edge} 0)
vi2p1bc si2p1bc 0 pulse({vdd} 0 {start + close} {edge} {edge} {half - close + open - edge} {period})
vi2p1b si2p1b si2p1bc pwl(0 0 {second + close} 0 {second + close + edge} {vdd} {second + half + open} {vdd} {second + half + open + edge} 0)
vi2p1dc si2p1dc 0 pulse(0 {vdd} {start + close} {edge} {edge} {half - close + open + late - edge} {period})
vi2p1d si2p1d si2p1dc pwl(0 0 {second + close} 0 {second + close + edge} {-vdd} {second + half + open + late} {-vdd} {second + half + open + late + edge} 0)
vi2p1dbc si2p1dbc 0 pulse({vdd} 0 {start + close} {edge} {edge} {half - close + open + late - edge} {period})
vi2p1db si2p1db si2p1dbc pwl(0 0 {second + close} 0 {second + close + edge} {vdd} {second + half + open + late} {vdd} {second + half + open + late + edge} 0)
ri2p1 si2p1 i2p1 1k
ri2p1b si2p1b i2p1b 1k
ri2p1d si2p1d i2p1d 1k
ri2p1db si2p1db i2p1db 1k

* resets, RST1 in cycles 3 and 8, RST2 in cycle 3
vr1 sr1 0 pwl(0 0 {first + close} 0 {first + close + edge} {vdd} {first + half + open} {vdd} {first + half + open + edge} 0
+ {second + close} 0 {second + close + edge} {vdd} {second + half + open} {vdd} {second + half + open + edge} 0)
vr1b sr1b 0 pwl(0 {vdd} {first + close} {vdd} {first + close + edge} 0 {first + half + open} 0 {first + half + open + edge} {vdd}
+ {second + close} {vdd} {second + close + edge} 0 {second + half + open} 0 {second + half + open + edge} {vdd})
vr2 sr2 0 pwl(0 0 {first + close} 0 {first + close + edge} {vdd} {first + half + open} {vdd} {first + half + open + edge} 0)
vr2b sr2b 0 pwl(0 {vdd} {first + close} {vdd} {first + close + edge} 0 {first + half + open} 0 {first + half + open + edge} {vdd})
rr1 sr1 r1 1k
rr1b sr1b r1b 1k
rr2 sr2 r2 1k
rr2b sr2b r2b 1k

* comparator strobe, FORCE1 after each reset, FORCE2 after the first
vstbc sstbc 0 pulse(0 {vdd} {fall + open + late} {edge} {edge} {half - open - late + close - edge} {period})
vstb sstb sstbc pwl(0 0 10u {vdd} {start + close} {vdd} {start + close + edge} 0)
vforce1 sforce1 0 pwl(0 0 {first + half + shift} 0 {first + half + shift + edge} {vdd}
+ {first + period + half + shift} {vdd} {first + period + half + shift + edge} 0
+ {second + half + shift} 0 {second + half + shift + edge} {vdd}
+ {second + period + half + shift} {vdd} {second + period + half + shift + edge} 0)
vforce2 sforce2 0 pwl(0 0 {first + half + shift} 0 {first + half + shift + edge} {vdd}
+ {first + period + half + shift} {vdd} {first + period + half + shift + edge} 0)
rstb sstb stb 1k
rforce1 sforce1 force1 1k
rforce2 sforce2 force2 1k
cwstb stb 0 10f
cwforce1 force1 0 10f
cwforce2 force2 0 10f

* reversal: high through the shorted-input cycle, low in the first half, high in the second
vreva sreva 0 pwl(0 {vdd} {fall + 2 * period + shift} {vdd} {fall + 2 * period + shift + edge} 0
+ {fall + 7 * period + shift} 0 {fall + 7 * period + shift + edge} {vdd})
vrevab srevab 0 pwl(0 0 {fall + 2 * period + shift} 0 {fall + 2 * period + shift + edge} {vdd}
+ {fall + 7 * period + shift} {vdd} {fall + 7 * period + shift + edge} 0)
vrevi srevi 0 pwl(0 {vdd} {first + revdelay} {vdd} {first + revdelay + edge} 0
+ {second + revdelay} 0 {second + revdelay + edge} {vdd})
vrevib srevib 0 pwl(0 0 {first + revdelay} 0 {first + revdelay + edge} {vdd}
+ {second + revdelay} {vdd} {second + revdelay + edge} 0)
rreva sreva reva 1k
rrevab srevab revab 1k
rrevi srevi revi 1k
rrevib srevib revib 1k

* power-down, settling, shorted input through cycle 2 and gain 20
vpd spd 0 pwl(0 {vdd} 35u {vdd} {35u + edge} 0)
vpdb spdb 0 pwl(0 0 35u 0 {35u + edge} {vdd})
vsettle ssettle 0 pwl(0 0 35u 0 {35u + edge} {vdd} {fall + period + shift} {vdd} {fall + period + shift + edge} 0)
vsettleb ssettleb 0 pwl(0 {vdd} 35u {vdd} {35u + edge} 0 {fall + period + shift} 0 {fall + period + shift + edge} {vdd})
vzero szero 0 pwl(0 0 10u {vdd} {fall + 2 * period + shift} {vdd} {fall + 2 * period + shift + edge} 0)
vzerob szerob 0 pwl(0 0 {fall + 2 * period + shift} 0 {fall + 2 * period + shift + edge} {vdd})
vg20 sg20 0 {vdd}
vg20b sg20b 0 0
vg24 sg24 0 0
vg24b sg24b 0 {vdd}
rpd spd pd 1k
rpdb spdb pdb 1k
rsettle ssettle settle 1k
rsettleb ssettleb settleb 1k
rzero szero zero 1k
rzerob szerob zerob 1k
rg20 sg20 g20 1k
rg20b sg20b g20b 1k
rg24 sg24 g24 1k
rg24b sg24b g24b 1k

* bias, amplifier, both integrators and comparators
xbias vdda 0 pd pdb vcm ibamp ibint1 ibint2 ibspare bias_gen
xamp vdda 0 ibamp vcm inp inn aop aon p1 p1b p2 p2b p1d p1db p2d p2db
+ reva revab zero zerob g20 g20b g24 g24b settle settleb amp
xint1 vdda 0 ibint1 vcm aop aon top 0 v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db
+ revi revib r1 r1b d1 d1b g24 g24b settle settleb int1
xcomp1 vdda 0 v1p v1n stb force1 d1 d1b comp
xint2 vdda 0 ibint2 vcm v1p v1n top 0 v2p v2n p1 p1b p2 p2b i2p1 i2p1b i2p1d i2p1db p2d p2db
+ revi revib r2 r2b d2 d2b g24 g24b settle settleb int2
xcomp2 vdda 0 v2p v2n stb force2 d2 d2b comp

.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(aop) v(aon) v(inp) v(inn) v(top) v(d1) v(d2)

* convert the bridge at both signs
* Each line gives, for cycle k, V1, V2 and the amplifier output at the end of
* phase 2 of cycle k - 1, the decisions used in phase 1 of cycle k, and the
* bridge output at the end of that phase 1.
foreach input 1.875e-3 -1.875e-3
  alterparam ratio = $input
  reset
  tran 100n 0.71m 0 1u
  let tend = time[length(time) - 1]
  if tend lt 0.7095e-3
    echo "transient stopped at $&tend s"
    quit 1
  end
  linearize v(v1p) v(v1n) v(v2p) v(v2n) v(aop) v(aon) v(inp) v(inn) v(top) v(d1) v(d2)
  let v1 = v(v1p) - v(v1n)
  let v2 = v(v2p) - v(v2n)
  let amp = v(aop) - v(aon)
  let bridge = v(inp) - v(inn)
  let exc = v(top)
  let logic1 = v(d1)
  let logic2 = v(d2)
  let k = 3
  while k le 13
    let iend = floor((60e-6 + k * 50e-6 - 0.3e-6) / 100e-9 + 0.5)
    let imid = floor((60e-6 + k * 50e-6 + 12.5e-6) / 100e-9 + 0.5)
    let isample = floor((60e-6 + k * 50e-6 + 24.5e-6) / 100e-9 + 0.5)
    let a = v1[iend]
    let b = v2[iend]
    let c = amp[iend]
    let e = exc[iend]
    let d1now = 2 * (logic1[imid] gt exc[imid] / 2) - 1
    let d2now = 2 * (logic2[imid] gt exc[imid] / 2) - 1
    let f = bridge[isample]
    echo "chain $input cycle $&k v1 $&a v2 $&b amp $&c exc $&e d1 $&d1now d2 $&d2now bridge $&f"
    let k = k + 1
  end
  rusage all
end
.endc
.end
