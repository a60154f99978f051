* todzero block chain in the channel's sequence, halves of 8

.param ratio = 1.875e-3
.include "$ROOT/spice/amp.sp"
.include "$ROOT/spice/int1.sp"
.include "$ROOT/spice/int2.sp"
.include "$ROOT/benches/bridge.sp"

* step control
.option trtol=1 pivtol=1e-20

* cycle timing
* The phases are those of the offset bench and cycle n starts at 60 us + n x
* 50 us. PD falls at 35 us and cycles 0 to 7 settle. A shorted-input
* conversion in halves of 8 follows in cycles 8 to 23 and a bridge conversion
* in cycles 24 to 39, each half a reset, 6 integrations and a tail, with the
* controls that the sequencer gives at halves of 8 and the gating of the
* clock generator. Comparator 2 strobes the final V2 in phase 2 of cycle 39.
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

* integrator 2 phases, idle in every reset cycle
* A series source cancels each pulse of the reset cycles on exactly the same ramps.
vi2p1c si2p1c 0 pulse(0 {vdd} {start + close} {edge} {edge} {half - close + open - edge} {period})
vi2p1 si2p1 si2p1c pwl(0 0 {start + 8 * period + close} 0 {start + 8 * period + close + edge} {-vdd}
+ {start + 8 * period + half + open} {-vdd} {start + 8 * period + half + open + edge} 0
+ {start + 16 * period + close} 0 {start + 16 * period + close + edge} {-vdd}
+ {start + 16 * period + half + open} {-vdd} {start + 16 * period + half + open + edge} 0
+ {start + 24 * period + close} 0 {start + 24 * period + close + edge} {-vdd}
+ {start + 24 * period + half + open} {-vdd} {start + 24 * period + half + open + edge} 0
+ {start + 32 * period + close} 0 {start + 32 * period + close + edge} {-vdd}
+ {start + 32 * period + half + open} {-vdd} {start + 32 * period + half + open + edge} 0)
vi2p1bc si2p1bc 0 pulse({vdd} 0 {start + close} {edge} {edge} {half - close + open - edge} {period})
vi2p1b si2p1b si2p1bc pwl(0 0 {start + 8 * period + close} 0 {start + 8 * period + close + edge} {vdd}
+ {start + 8 * period + half + open} {vdd} {start + 8 * period + half + open + edge} 0
+ {start + 16 * period + close} 0 {start + 16 * period + close + edge} {vdd}
+ {start + 16 * period + half + open} {vdd} {start + 16 * period + half + open + edge} 0
+ {start + 24 * period + close} 0 {start + 24 * period + close + edge} {vdd}
+ {start + 24 * period + half + open} {vdd} {start + 24 * period + half + open + edge} 0
+ {start + 32 * period + close} 0 {start + 32 * period + close + edge} {vdd}
+ {start + 32 * period + half + open} {vdd} {start + 32 * period + half + open + edge} 0)
vi2p1dc si2p1dc 0 pulse(0 {vdd} {start + close} {edge} {edge} {half - close + open + late - edge} {period})
vi2p1d si2p1d si2p1dc pwl(0 0 {start + 8 * period + close} 0 {start + 8 * period + close + edge} {-vdd}
+ {start + 8 * period + half + open + late} {-vdd} {start + 8 * period + half + open + late + edge} 0
+ {start + 16 * period + close} 0 {start + 16 * period + close + edge} {-vdd}
+ {start + 16 * period + half + open + late} {-vdd} {start + 16 * period + half + open + late + edge} 0
+ {start + 24 * period + close} 0 {start + 24 * period + close + edge} {-vdd}
+ {start + 24 * period + half + open + late} {-vdd} {start + 24 * period + half + open + late + edge} 0
+ {start + 32 * period + close} 0 {start + 32 * period + close + edge} {-vdd}
+ {start + 32 * period + half + open + late} {-vdd} {start + 32 * period + half + open + late + edge} 0)
vi2p1dbc si2p1dbc 0 pulse({vdd} 0 {start + close} {edge} {edge} {half - close + open + late - edge} {period})
vi2p1db si2p1db si2p1dbc pwl(0 0 {start + 8 * period + close} 0 {start + 8 * period + close + edge} {vdd}
+ {start + 8 * period + half + open + late} {vdd} {start + 8 * period + half + open + late + edge} 0
+ {start + 16 * period + close} 0 {start + 16 * period + close + edge} {vdd}
+ {start + 16 * period + half + open + late} {vdd} {start + 16 * period + half + open + late + edge} 0
+ {start + 24 * period + close} 0 {start + 24 * period + close + edge} {vdd}
+ {start + 24 * period + half + open + late} {vdd} {start + 24 * period + half + open + late + edge} 0
+ {start + 32 * period + close} 0 {start + 32 * period + close + edge} {vdd}
+ {start + 32 * period + half + open + late} {vdd} {start + 32 * period + half + open + late + edge} 0)
ri2p1 si2p1 i2p1 1k
ri2p1b si2p1b i2p1b 1k
ri2p1d si2p1d i2p1d 1k
ri2p1db si2p1db i2p1db 1k

* resets in phase 1 only, RST1 in every reset cycle and RST2 in the first of each conversion
vr1 sr1 0 pwl(0 0 {start + 8 * period + close} 0 {start + 8 * period + close + edge} {vdd}
+ {start + 8 * period + half + open} {vdd} {start + 8 * period + half + open + edge} 0
+ {start + 16 * period + close} 0 {start + 16 * period + close + edge} {vdd}
+ {start + 16 * period + half + open} {vdd} {start + 16 * period + half + open + edge} 0
+ {start + 24 * period + close} 0 {start + 24 * period + close + edge} {vdd}
+ {start + 24 * period + half + open} {vdd} {start + 24 * period + half + open + edge} 0
+ {start + 32 * period + close} 0 {start + 32 * period + close + edge} {vdd}
+ {start + 32 * period + half + open} {vdd} {start + 32 * period + half + open + edge} 0)
vr1b sr1b 0 pwl(0 {vdd} {start + 8 * period + close} {vdd} {start + 8 * period + close + edge} 0
+ {start + 8 * period + half + open} 0 {start + 8 * period + half + open + edge} {vdd}
+ {start + 16 * period + close} {vdd} {start + 16 * period + close + edge} 0
+ {start + 16 * period + half + open} 0 {start + 16 * period + half + open + edge} {vdd}
+ {start + 24 * period + close} {vdd} {start + 24 * period + close + edge} 0
+ {start + 24 * period + half + open} 0 {start + 24 * period + half + open + edge} {vdd}
+ {start + 32 * period + close} {vdd} {start + 32 * period + close + edge} 0
+ {start + 32 * period + half + open} 0 {start + 32 * period + half + open + edge} {vdd} )
vr2 sr2 0 pwl(0 0 {start + 8 * period + close} 0 {start + 8 * period + close + edge} {vdd}
+ {start + 8 * period + half + open} {vdd} {start + 8 * period + half + open + edge} 0
+ {start + 24 * period + close} 0 {start + 24 * period + close + edge} {vdd}
+ {start + 24 * period + half + open} {vdd} {start + 24 * period + half + open + edge} 0)
vr2b sr2b 0 pwl(0 {vdd} {start + 8 * period + close} {vdd} {start + 8 * period + close + edge} 0
+ {start + 8 * period + half + open} 0 {start + 8 * period + half + open + edge} {vdd}
+ {start + 24 * period + close} {vdd} {start + 24 * period + close + edge} 0
+ {start + 24 * period + half + open} 0 {start + 24 * period + half + open + edge} {vdd} )
rr1 sr1 r1 1k
rr1b sr1b r1b 1k
rr2 sr2 r2 1k
rr2b sr2b r2b 1k

* comparator strobe, FORCE1 after each reset, FORCE2 after the first of each conversion
vstbc sstbc 0 pulse(0 {vdd} {fall + open + late} {edge} {edge} {half - open - late + close - edge} {period})
vstb sstb sstbc pwl(0 0 10u {vdd} {start + close} {vdd} {start + close + edge} 0)
vforce1 sforce1 0 pwl(0 0 {fall + 8 * period + shift} 0 {fall + 8 * period + shift + edge} {vdd}
+ {fall + 9 * period + shift} {vdd} {fall + 9 * period + shift + edge} 0 {fall + 16 * period + shift} 0
+ {fall + 16 * period + shift + edge} {vdd} {fall + 17 * period + shift} {vdd}
+ {fall + 17 * period + shift + edge} 0 {fall + 24 * period + shift} 0 {fall + 24 * period + shift + edge}
+ {vdd} {fall + 25 * period + shift} {vdd} {fall + 25 * period + shift + edge} 0 {fall + 32 * period + shift}
+ 0 {fall + 32 * period + shift + edge} {vdd} {fall + 33 * period + shift} {vdd}
+ {fall + 33 * period + shift + edge} 0)
vforce2 sforce2 0 pwl(0 0 {fall + 8 * period + shift} 0 {fall + 8 * period + shift + edge} {vdd}
+ {fall + 9 * period + shift} {vdd} {fall + 9 * period + shift + edge} 0 {fall + 24 * period + shift} 0
+ {fall + 24 * period + shift + edge} {vdd} {fall + 25 * period + shift} {vdd}
+ {fall + 25 * period + shift + edge} 0)
rstb sstb stb 1k
rforce1 sforce1 force1 1k
rforce2 sforce2 force2 1k
cwstb stb 0 10f
cwforce1 force1 0 10f
cwforce2 force2 0 10f

* reversal in the second half of each conversion, at once for the amplifier
vreva sreva 0 pwl(0 0 {fall + 15 * period + shift} 0 {fall + 15 * period + shift + edge} {vdd}
+ {fall + 23 * period + shift} {vdd} {fall + 23 * period + shift + edge} 0 {fall + 31 * period + shift} 0
+ {fall + 31 * period + shift + edge} {vdd} {fall + 39 * period + shift} {vdd}
+ {fall + 39 * period + shift + edge} 0)
vrevab srevab 0 pwl(0 {vdd} {fall + 15 * period + shift} {vdd} {fall + 15 * period + shift + edge} 0
+ {fall + 23 * period + shift} 0 {fall + 23 * period + shift + edge} {vdd} {fall + 31 * period + shift} {vdd}
+ {fall + 31 * period + shift + edge} 0 {fall + 39 * period + shift} 0 {fall + 39 * period + shift + edge}
+ {vdd} )
vrevi srevi 0 pwl(0 0 {start + 16 * period + revdelay} 0 {start + 16 * period + revdelay + edge} {vdd}
+ {start + 24 * period + revdelay} {vdd} {start + 24 * period + revdelay + edge} 0
+ {start + 32 * period + revdelay} 0 {start + 32 * period + revdelay + edge} {vdd}
+ {start + 40 * period + revdelay} {vdd} {start + 40 * period + revdelay + edge} 0)
vrevib srevib 0 pwl(0 {vdd} {start + 16 * period + revdelay} {vdd} {start + 16 * period + revdelay + edge} 0
+ {start + 24 * period + revdelay} 0 {start + 24 * period + revdelay + edge} {vdd}
+ {start + 32 * period + revdelay} {vdd} {start + 32 * period + revdelay + edge} 0
+ {start + 40 * period + revdelay} 0 {start + 40 * period + revdelay + edge} {vdd} )
rreva sreva reva 1k
rrevab srevab revab 1k
rrevi srevi revi 1k
rrevib srevib revib 1k

* power-down, settling, the shorted input and gain 20
vpd spd 0 pwl(0 {vdd} 35u {vdd} {35u + edge} 0)
vpdb spdb 0 pwl(0 0 35u 0 {35u + edge} {vdd})
vsettle ssettle 0 pwl(0 0 35u 0 {35u + edge} {vdd} {fall + 7 * period + shift} {vdd}
+ {fall + 7 * period + shift + edge} 0)
vsettleb ssettleb 0 pwl(0 {vdd} 35u {vdd} {35u + edge} 0 {fall + 7 * period + shift} 0
+ {fall + 7 * period + shift + edge} {vdd} )
vzero szero 0 pwl(0 0 {fall + 7 * period + shift} 0 {fall + 7 * period + shift + edge} {vdd}
+ {fall + 23 * period + shift} {vdd} {fall + 23 * period + shift + edge} 0)
vzerob szerob 0 pwl(0 {vdd} {fall + 7 * period + shift} {vdd} {fall + 7 * period + shift + edge} 0
+ {fall + 23 * period + shift} 0 {fall + 23 * period + shift + edge} {vdd} )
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
xamp vdda 0 ibamp vcm inp inn aop aon p1 p1b p2 p2b p1d p1db p2d p2db reva revab zero zerob g20 g20b g24 g24b
+ settle settleb amp
xint1 vdda 0 ibint1 vcm aop aon top 0 v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db revi revib r1 r1b d1 d1b g24
+ g24b settle settleb int1
xcomp1 vdda 0 v1p v1n stb force1 d1 d1b comp
xint2 vdda 0 ibint2 vcm v1p v1n top 0 v2p v2n p1 p1b p2 p2b i2p1 i2p1b i2p1d i2p1db p2d p2db revi revib r2 r2b
+ d2 d2b g24 g24b settle settleb int2
xcomp2 vdda 0 v2p v2n stb force2 d2 d2b comp

.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(top) v(d1) v(d2)
tran 100n 2.085m 0 1u
let tend = time[length(time) - 1]
if tend lt 2.0845e-3
  echo "transient stopped at $&tend s"
  quit 1
end

* give each cycle's decisions in phase 1 and V1 and V2 at the end of its phase 2
linearize v(v1p) v(v1n) v(v2p) v(v2n) v(top) v(d1) v(d2)
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let exc = v(top)
let logic1 = v(d1)
let logic2 = v(d2)
let k = 8
while k le 40
  let iend = floor((60e-6 + k * 50e-6 + 49.7e-6) / 100e-9 + 0.5)
  let imid = floor((60e-6 + k * 50e-6 + 12.5e-6) / 100e-9 + 0.5)
  let a = v1[iend]
  let b = v2[iend]
  let e = exc[imid]
  let d1now = 2 * (logic1[imid] gt exc[imid] / 2) - 1
  let d2now = 2 * (logic2[imid] gt exc[imid] / 2) - 1
  echo "sequence cycle $&k d1 $&d1now d2 $&d2now v1 $&a v2 $&b exc $&e"
  let k = k + 1
end
rusage all
.endc
.end
