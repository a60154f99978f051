* todzero offset after cancellation

.include "$ROOT/spice/amp.sp"
.include "$ROOT/spice/int1.sp"
.include "$ROOT/benches/bridge.sp"

* step control
* Sharp switch edges at the amplifier input failed to converge with the default
* trtol of 7, so the transient runs with the tighter value that XSPICE benches use.
.option trtol=1

* cycle timing
* Cycle n starts at 60 us + n x 50 us with phase 1, as in the channel bench. PD
* falls at 35 us, cycles 0 to 7 settle, and two conversions of the balanced
* bridge in halves of 8 (reset, 6 integrations, tail) follow, at gain 16 in
* cycles 8 to 23 and at gain 24 in cycles 24 to 39. Four short conversions in
* halves of 3 (reset, 2 integrations) then give the residues of the other
* sequences: shorted input at gain 24 in cycles 40 to 45, bridge at gain 20 in
* 46 to 51, and shorted input at gain 20 in 52 to 57 and at gain 16 in 58 to 63.
* The shorted-input sequences at gains 24 and 20 start from a bridge sequence
* at their own gain, as the product's does, and the one at gain 16 follows a
* gain change made with ZERO held.
* A short half has no tail, so its controls change 13 ns after the rising edge
* of its reset cycle, while phase 2 still holds the Cs bottom plates shorted.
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

* supplies
* The battery ramps from 0 V, so every OTA starts from ground. The bridge has
* its own excitation source and gives the reference at its top and bottom.
vsup vdda 0 pwl(0 0 10u {vdd})
vexc top 0 pwl(0 0 10u {vdd})
xbridge top 0 inp inn bridge ratio=0

* phases with the clock generator's timing at tt
* The clocks bench at tt gives these delays from the start of a CLK edge: the
* closing phase opens after 17 ns and its delayed copy 61 ns later, the other
* phase and its delayed copy close after 172 ns, and the level-shifted controls
* follow the edge by 13 ns. FORCE must lead the opening of phase 1, as it does
* there. The clock is held low until the first settling cycle, so phase 2 is on
* through power-down. Each phase drives its net through 1 kOhm.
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

* resets in phase 1 of cycles 8, 16, 24 and 32, then of every third cycle from 40
vr1 sr1 sr1s pulse(0 {vdd} {start + 8 * period + close} {edge} {edge} {half - close + open - edge} {8 * period} 4)
vr1s sr1s 0 pulse(0 {vdd} {start + 40 * period + close} {edge} {edge} {half - close + open - edge} {3 * period} 8)
vr1b sr1b sr1bs pulse({vdd} 0 {start + 8 * period + close} {edge} {edge} {half - close + open - edge} {8 * period} 4)
vr1bs sr1bs 0 pulse(0 {-vdd} {start + 40 * period + close} {edge} {edge} {half - close + open - edge} {3 * period} 8)
rr1 sr1 r1 1k
rr1b sr1b r1b 1k

* comparator strobe from P1D opening to P1D closing, FORCE1 for the cycle after each reset
vstbc sstbc 0 pulse(0 {vdd} {fall + open + late} {edge} {edge} {half - open - late + close - edge} {period})
vstb sstb sstbc pwl(0 0 10u {vdd} {start + close} {vdd} {start + close + edge} 0)
vforce sforce sforces pulse(0 {vdd} {fall + 8 * period + shift} {edge} {edge} {period - edge} {8 * period} 4)
vforces sforces 0 pulse(0 {vdd} {fall + 40 * period + shift} {edge} {edge} {period - edge} {3 * period} 8)
rstb sstb stb 1k
rforce sforce force 1k
* Each comparator input carries 10 fF of wire load, as buffer inputs do in the
* other benches, because 1 kOhm into gate capacitance alone is a stiff node.
cwstb stb 0 10f
cwforce force 0 10f

* reversal in the second half of each conversion
* REV rises at the falling edge of cycles 15 and 31 and falls 8 cycles later.
* The amplifier takes it at once, the integrator 81 ns after the next rising
* edge. In the short conversions REV is high in cycles 43 to 45, 49 to 51, 55
* to 57 and 61 to 63.
vreva sreva srevas pulse(0 {vdd} {fall + 15 * period + shift} {edge} {edge} {8 * period - edge} {16 * period} 2)
vrevas srevas 0 pulse(0 {vdd} {start + 43 * period + shift} {edge} {edge} {3 * period - edge} {6 * period} 4)
vrevab srevab srevabs pulse({vdd} 0 {fall + 15 * period + shift} {edge} {edge} {8 * period - edge} {16 * period} 2)
vrevabs srevabs 0 pulse(0 {-vdd} {start + 43 * period + shift} {edge} {edge} {3 * period - edge} {6 * period} 4)
vrevi srevi srevis pulse(0 {vdd} {start + 16 * period + revdelay} {edge} {edge} {8 * period - edge} {16 * period} 2)
vrevis srevis 0 pulse(0 {vdd} {start + 43 * period + revdelay} {edge} {edge} {3 * period - edge} {6 * period} 4)
vrevib srevib srevibs pulse({vdd} 0 {start + 16 * period + revdelay} {edge} {edge} {8 * period - edge} {16 * period} 2)
vrevibs srevibs 0 pulse(0 {-vdd} {start + 43 * period + revdelay} {edge} {edge} {3 * period - edge} {6 * period} 4)
rreva sreva reva 1k
rrevab srevab revab 1k
rrevi srevi revi 1k
rrevib srevib revib 1k

* power-down, settling, input switches and gain
vpd spd 0 pwl(0 {vdd} 35u {vdd} {35u + edge} 0)
vpdb spdb 0 pwl(0 0 35u 0 {35u + edge} {vdd})
vsettle ssettle 0 pwl(0 0 35u 0 {35u + edge} {vdd} {fall + 7 * period + shift} {vdd} {fall + 7 * period + shift + edge} 0)
vsettleb ssettleb 0 pwl(0 {vdd} 35u {vdd} {35u + edge} 0 {fall + 7 * period + shift} 0 {fall + 7 * period + shift + edge} {vdd})
* ZERO is high in cycles 40 to 45 and 52 to 63. G20 and G24 rise at the
* falling edge of cycle 23, and G24 falls at cycle 46 and G20 at cycle 58.
.param zeroon = {start + 40 * period + shift}
.param zerooff = {start + 46 * period + shift}
.param zeroagain = {start + 52 * period + shift}
.param gainup = {fall + 23 * period + shift}
.param g24off = {start + 46 * period + shift}
.param g20off = {start + 58 * period + shift}
vzero szero 0 pwl(0 0 {zeroon} 0 {zeroon + edge} {vdd} {zerooff} {vdd} {zerooff + edge} 0 {zeroagain} 0 {zeroagain + edge} {vdd})
vzerob szerob 0 pwl(0 {vdd} {zeroon} {vdd} {zeroon + edge} 0 {zerooff} 0 {zerooff + edge} {vdd} {zeroagain} {vdd} {zeroagain + edge} 0)
vg20 sg20 0 pwl(0 0 {gainup} 0 {gainup + edge} {vdd} {g20off} {vdd} {g20off + edge} 0)
vg20b sg20b 0 pwl(0 {vdd} {gainup} {vdd} {gainup + edge} 0 {g20off} 0 {g20off + edge} {vdd})
vg24 sg24 0 pwl(0 0 {gainup} 0 {gainup + edge} {vdd} {g24off} {vdd} {g24off + edge} 0)
vg24b sg24b 0 pwl(0 {vdd} {gainup} {vdd} {gainup + edge} 0 {g24off} 0 {g24off + edge} {vdd})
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

* bias, amplifier, integrator 1 with its comparator and reference
* Integrator 2 and comparator 2 are left out because with them the figure
* moved by 0.05 uV, and the clock block because a gain 20 run with it and them
* read 1.2 uV lower at 7.8 times the cost.
xbias vdda 0 pd pdb vcm ibamp ibint1 ibint2 ibspare bias_gen
xamp vdda 0 ibamp vcm inp inn aop aon p1 p1b p2 p2b p1d p1db p2d p2db
+ reva revab zero zerob g20 g20b g24 g24b settle settleb amp
xint1 vdda 0 ibint1 vcm aop aon top 0 v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db
+ revi revib r1 r1b d1 d1b g24 g24b settle settleb int1
xcomp1 vdda 0 v1p v1n stb force d1 d1b comp

.control
set num_threads=1
save v(v1p) v(v1n) v(vcm) v(top)
tran 100n 3.26m 0 1u
rusage all

* read VCM at the end of settling and V1 after each half's sixth integration
* V1 is read at the end of the cycle before each tail, where integrator 2 takes
* it. The decisions of the six integrations then add up to zero, so no
* reference step is left in it.
let v1 = v(v1p) - v(v1n)
meas tran vcm_settle_v find v(vcm) at=459u
meas tran v1_first_bridge_g16 find v1 at=809u
meas tran v1_last_bridge_g16 find v1 at=1209u
meas tran v1_first_bridge_g24 find v1 at=1609u
meas tran v1_last_bridge_g24 find v1 at=2009u
print vcm_settle_v v1_first_bridge_g16 v1_last_bridge_g16 v1_first_bridge_g24 v1_last_bridge_g24

* read V1 after each reset and after the fifth integration, and the excitation
* V1 after the fifth integration holds one reference step, whose error the
* channel's raw offset carries and the figure above does not.
meas tran v1_first_bridge_g16_reset find v1 at=509u
meas tran v1_last_bridge_g16_reset find v1 at=909u
meas tran v1_first_bridge_g24_reset find v1 at=1309u
meas tran v1_last_bridge_g24_reset find v1 at=1709u
meas tran v1_first_bridge_g16_odd find v1 at=759u
meas tran v1_last_bridge_g16_odd find v1 at=1159u
meas tran v1_first_bridge_g24_odd find v1 at=1559u
meas tran v1_last_bridge_g24_odd find v1 at=1959u
meas tran vexc_v find v(top) at=2009u
print v1_first_bridge_g16_reset v1_last_bridge_g16_reset v1_first_bridge_g24_reset v1_last_bridge_g24_reset
print v1_first_bridge_g16_odd v1_last_bridge_g16_odd v1_first_bridge_g24_odd v1_last_bridge_g24_odd vexc_v

* read V1 after the reset and after each integration of the short conversions
meas tran v1_first_zero_g24_reset find v1 at=2109u
meas tran v1_first_zero_g24_odd find v1 at=2159u
meas tran v1_first_zero_g24 find v1 at=2209u
meas tran v1_last_zero_g24_reset find v1 at=2259u
meas tran v1_last_zero_g24_odd find v1 at=2309u
meas tran v1_last_zero_g24 find v1 at=2359u
meas tran v1_first_bridge_g20_reset find v1 at=2409u
meas tran v1_first_bridge_g20_odd find v1 at=2459u
meas tran v1_first_bridge_g20 find v1 at=2509u
meas tran v1_last_bridge_g20_reset find v1 at=2559u
meas tran v1_last_bridge_g20_odd find v1 at=2609u
meas tran v1_last_bridge_g20 find v1 at=2659u
meas tran v1_first_zero_g20_reset find v1 at=2709u
meas tran v1_first_zero_g20_odd find v1 at=2759u
meas tran v1_first_zero_g20 find v1 at=2809u
meas tran v1_last_zero_g20_reset find v1 at=2859u
meas tran v1_last_zero_g20_odd find v1 at=2909u
meas tran v1_last_zero_g20 find v1 at=2959u
meas tran v1_first_zero_g16_reset find v1 at=3009u
meas tran v1_first_zero_g16_odd find v1 at=3059u
meas tran v1_first_zero_g16 find v1 at=3109u
meas tran v1_last_zero_g16_reset find v1 at=3159u
meas tran v1_last_zero_g16_odd find v1 at=3209u
meas tran v1_last_zero_g16 find v1 at=3259u
print v1_first_zero_g24_reset v1_first_zero_g24_odd v1_first_zero_g24 v1_last_zero_g24_reset v1_last_zero_g24_odd v1_last_zero_g24
print v1_first_bridge_g20_reset v1_first_bridge_g20_odd v1_first_bridge_g20 v1_last_bridge_g20_reset v1_last_bridge_g20_odd v1_last_bridge_g20
print v1_first_zero_g20_reset v1_first_zero_g20_odd v1_first_zero_g20 v1_last_zero_g20_reset v1_last_zero_g20_odd v1_last_zero_g20
print v1_first_zero_g16_reset v1_first_zero_g16_odd v1_first_zero_g16 v1_last_zero_g16_reset v1_last_zero_g16_odd v1_last_zero_g16
.endc
.end
