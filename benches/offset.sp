* todzero offset after cancellation

.include "$ROOT/spice/amp.sp"
.include "$ROOT/spice/int1.sp"
.include "$ROOT/spice/int2.sp"
.include "$ROOT/benches/bridge.sp"

* step control
* Sharp switch edges at the amplifier input failed to converge with the default
* trtol of 7, so the transient runs with the tighter value that XSPICE benches use.
.option trtol=1

* cycle timing
* Cycle n starts at (n + 1) x 50 us. PD falls at 25 us, cycles 0 to 7 settle,
* cycles 8 to 23 convert with ZERO = 1 and cycles 24 to 39 convert the
* balanced bridge, in halves of 8 (reset, 6 integrations, tail).
.param period = 50u
.param half = 25u
.param early = 150n
.param late = 60n
.param edge = 20n

* supplies
* The battery ramps from 0 V, so every OTA starts from ground. The bridge has
* its own excitation source.
vsup vdda 0 pwl(0 0 10u {vdd})
vexc top 0 pwl(0 0 10u {vdd})
xbridge top 0 inp inn bridge ratio=0

* non-overlapping phases with the clock generator's timing at tt
* The phases come from sources, not from the clock block, so that the ten
* mismatch runs at each corner stay short. Each drives its net through 1 kOhm.
vp1 sp1 0 pulse(0 {vdd} {early} {edge} {edge} {half - early - edge} {period})
vp1b sp1b 0 pulse({vdd} 0 {early} {edge} {edge} {half - early - edge} {period})
vp1d sp1d 0 pulse(0 {vdd} {early} {edge} {edge} {half - early - edge + late} {period})
vp1db sp1db 0 pulse({vdd} 0 {early} {edge} {edge} {half - early - edge + late} {period})
vp2 sp2 0 pulse(0 {vdd} {half + early} {edge} {edge} {half - early - edge} {period})
vp2b sp2b 0 pulse({vdd} 0 {half + early} {edge} {edge} {half - early - edge} {period})
vp2d sp2d 0 pulse(0 {vdd} {half + early} {edge} {edge} {half - early - edge + late} {period})
vp2db sp2db 0 pulse({vdd} 0 {half + early} {edge} {edge} {half - early - edge + late} {period})
rp1 sp1 p1 1k
rp1b sp1b p1b 1k
rp1d sp1d p1d 1k
rp1db sp1db p1db 1k
rp2 sp2 p2 1k
rp2b sp2b p2b 1k
rp2d sp2d p2d 1k
rp2db sp2db p2db 1k

* resets in phase 1 of cycles 8, 16, 24 and 32, integrator 2's in 8 and 24
vr1 sr1 0 pulse(0 {vdd} {9 * period + early} {edge} {edge} {half - early - edge} {8 * period})
vr1b sr1b 0 pulse({vdd} 0 {9 * period + early} {edge} {edge} {half - early - edge} {8 * period})
vr2 sr2 0 pulse(0 {vdd} {9 * period + early} {edge} {edge} {half - early - edge} {16 * period})
vr2b sr2b 0 pulse({vdd} 0 {9 * period + early} {edge} {edge} {half - early - edge} {16 * period})
rr1 sr1 r1 1k
rr1b sr1b r1b 1k
rr2 sr2 r2 1k
rr2b sr2b r2b 1k

* integrator 2 transfers in phase 1 outside the reset cycles
* A second source in series takes the reset pulse away from phase 1.
vi2p1a si2p1a 0 pulse(0 {vdd} {early} {edge} {edge} {half - early - edge} {period})
vi2p1 si2p1 si2p1a pulse(0 {-vdd} {9 * period + early} {edge} {edge} {half - early - edge} {8 * period})
vi2p1ba si2p1ba 0 pulse({vdd} 0 {early} {edge} {edge} {half - early - edge} {period})
vi2p1b si2p1b si2p1ba pulse(0 {vdd} {9 * period + early} {edge} {edge} {half - early - edge} {8 * period})
vi2p1da si2p1da 0 pulse(0 {vdd} {early} {edge} {edge} {half - early - edge + late} {period})
vi2p1d si2p1d si2p1da pulse(0 {-vdd} {9 * period + early} {edge} {edge} {half - early - edge + late} {8 * period})
vi2p1dba si2p1dba 0 pulse({vdd} 0 {early} {edge} {edge} {half - early - edge + late} {period})
vi2p1db si2p1db si2p1dba pulse(0 {vdd} {9 * period + early} {edge} {edge} {half - early - edge + late} {8 * period})
ri2p1 si2p1 i2p1 1k
ri2p1b si2p1b i2p1b 1k
ri2p1d si2p1d i2p1d 1k
ri2p1db si2p1db i2p1db 1k

* comparator strobe and FORCE1 for the cycle after each reset
vstb sstb 0 pulse(0 {vdd} {half + early} {edge} {edge} {half - early - edge} {period})
vforce sforce 0 pulse(0 {vdd} {9 * period + half} {edge} {edge} {period - edge} {8 * period})
rstb sstb stb 1k
rforce sforce force 1k
* Each comparator input carries 10 fF of wire load, as buffer inputs do in the
* other benches, because 1 kOhm into gate capacitance alone is a stiff node.
cwstb stb 0 10f
cwforce force 0 10f

* reversal: the amplifier at the tail's phase 2, the integrators at the next phase 1
vreva sreva 0 pwl(0 0 {16 * period + half} 0 {16 * period + half + edge} {vdd} {24 * period + half} {vdd} {24 * period + half + edge} 0
+ {32 * period + half} 0 {32 * period + half + edge} {vdd})
vrevab srevab 0 pwl(0 {vdd} {16 * period + half} {vdd} {16 * period + half + edge} 0 {24 * period + half} 0 {24 * period + half + edge} {vdd}
+ {32 * period + half} {vdd} {32 * period + half + edge} 0)
vrevi srevi 0 pwl(0 0 {17 * period + 75n} 0 {17 * period + 75n + edge} {vdd} {25 * period + 75n} {vdd} {25 * period + 75n + edge} 0
+ {33 * period + 75n} 0 {33 * period + 75n + edge} {vdd})
vrevib srevib 0 pwl(0 {vdd} {17 * period + 75n} {vdd} {17 * period + 75n + edge} 0 {25 * period + 75n} 0 {25 * period + 75n + edge} {vdd}
+ {33 * period + 75n} {vdd} {33 * period + 75n + edge} 0)
rreva sreva reva 1k
rrevab srevab revab 1k
rrevi srevi revi 1k
rrevib srevib revib 1k

* power-down, settling and the shorted-input conversion
vpd spd 0 pwl(0 {vdd} {half} {vdd} {half + edge} 0)
vpdb spdb 0 pwl(0 0 {half} 0 {half + edge} {vdd})
vsettle ssettle 0 pwl(0 0 {half} 0 {half + edge} {vdd} {8 * period + half} {vdd} {8 * period + half + edge} 0)
vsettleb ssettleb 0 pwl(0 {vdd} {half} {vdd} {half + edge} 0 {8 * period + half} 0 {8 * period + half + edge} {vdd})
vzero szero 0 pwl(0 0 {8 * period + half} 0 {8 * period + half + edge} {vdd} {24 * period + half} {vdd} {24 * period + half + edge} 0)
vzerob szerob 0 pwl(0 {vdd} {8 * period + half} {vdd} {8 * period + half + edge} 0 {24 * period + half} 0 {24 * period + half + edge} {vdd})
rpd spd pd 1k
rpdb spdb pdb 1k
rsettle ssettle settle 1k
rsettleb ssettleb settleb 1k
rzero szero zero 1k
rzerob szerob zerob 1k

* gain 20
vg20 g20 0 {vdd}
vg20b g20b 0 0
vg24 g24 0 0
vg24b g24b 0 {vdd}

* reference off
* REFP and REFN both sit at mid-excitation, where either switch of the DAC
* conducts, so the reference switches still move but carry no charge.
rrefa top refmid 5k
rrefb refmid 0 5k
cpadr refmid 0 2p

* bias, amplifier, integrator 1 with its comparator, integrator 2 as its load
xbias vdda 0 pd pdb vcm ibamp ibint1 ibint2 ibspare bias_gen
xamp vdda 0 ibamp vcm inp inn aop aon p1 p1b p2 p2b p1d p1db p2d p2db
+ reva revab zero zerob g20 g20b g24 g24b settle settleb amp
xint1 vdda 0 ibint1 vcm aop aon refmid refmid v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db
+ revi revib r1 r1b d1 d1b g24 g24b settle settleb int1
xcomp1 vdda 0 v1p v1n stb force d1 d1b comp
xint2 vdda 0 ibint2 vcm v1p v1n refmid refmid v2p v2n p1 p1b p2 p2b i2p1 i2p1b i2p1d i2p1db p2d p2db
+ revi revib r2 r2b d2 d2b g24 g24b settle settleb int2
vd2 d2 0 0
vd2b d2b 0 {vdd}

.control
set num_threads=1
save v(v1p) v(v1n) v(vcm)
tran 100n 2.01m 0 1u

* read VCM at the end of settling and V1 at the end of each half's last integration
* V1 is read just before the tail cycles 15, 23, 31 and 39, where integrator 2 samples it.
let v1 = v(v1p) - v(v1n)
meas tran vcm_settle_v find v(vcm) at=449u
meas tran v1_first_zero find v1 at=799u
meas tran v1_last_zero find v1 at=1199u
meas tran v1_first_bridge find v1 at=1599u
meas tran v1_last_bridge find v1 at=1999u
print vcm_settle_v v1_first_zero v1_last_zero v1_first_bridge v1_last_bridge
.endc
.end
