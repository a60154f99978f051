* level shifters at the supply crossings
.param tcyc=50u trise=20n t0=5u

* supplies ramp up, so the operating point is the trivial one at zero
vsup vdda 0 pwl(0 0 1u {vdd})
vlog vddl 0 pwl(0 0 1u {vddl})

* every logic input toggles with CLK, through its own kit buffer
vin ins 0 pulse(0 {vddl} {t0} {trise} {trise} {tcyc/2-trise} {tcyc})
rclk ins in_clk 1k
cwclk in_clk 0 10f
xbclk clk in_clk vddl 0 sg13g2_buf_1
rpd ins in_pd 1k
cwpd in_pd 0 10f
xbpd pd in_pd vddl 0 sg13g2_buf_1
rzero ins in_zero 1k
cwzero in_zero 0 10f
xbzero zero in_zero vddl 0 sg13g2_buf_1
rrev ins in_rev 1k
cwrev in_rev 0 10f
xbrev rev in_rev vddl 0 sg13g2_buf_1
rrst1 ins in_rst1 1k
cwrst1 in_rst1 0 10f
xbrst1 rst1 in_rst1 vddl 0 sg13g2_buf_1
rrst2 ins in_rst2 1k
cwrst2 in_rst2 0 10f
xbrst2 rst2 in_rst2 vddl 0 sg13g2_buf_1
rforce1 ins in_force1 1k
cwforce1 in_force1 0 10f
xbforce1 force1 in_force1 vddl 0 sg13g2_buf_1
rforce2 ins in_force2 1k
cwforce2 in_force2 0 10f
xbforce2 force2 in_force2 vddl 0 sg13g2_buf_1
rg20 ins in_g20 1k
cwg20 in_g20 0 10f
xbg20 g20 in_g20 vddl 0 sg13g2_buf_1
rg24 ins in_g24 1k
cwg24 in_g24 0 10f
xbg24 g24 in_g24 vddl 0 sg13g2_buf_1
rsettle ins in_settle 1k
cwsettle in_settle 0 10f
xbsettle settle in_settle vddl 0 sg13g2_buf_1

* comparator decisions at VDDA level
vd1 d1s 0 pulse(0 {vdd} {t0} {trise} {trise} {tcyc/2-trise} {tcyc})
rd1 d1s d1a 1k
rd2 d1s d2a 1k
cd1 d1a 0 10f
cd2 d2a 0 10f

.include "$ROOT/spice/clocks.sp"
x1 vdda 0 vddl clk pd zero rev rst1 rst2 force1 force2 g20 g24 settle d1a d2a d1 d2
+ p1 p1b p2 p2b p1d p1db p2d p2db i2p1 i2p1b i2p1d i2p1db stb reva revab revi revib
+ r1 r1b r2 r2b f1 f2 zeroa zeroab g20a g20ab g24a g24ab settlea settleab pda pdab clocks

* switch gate loads
cp1 p1 0 1p
cp1b p1b 0 1p
cp1d p1d 0 1p
cp1db p1db 0 1p
cp2 p2 0 1p
cp2b p2b 0 1p
cp2d p2d 0 1p
cp2db p2db 0 1p
ci2p1 i2p1 0 0.3p
ci2p1b i2p1b 0 0.3p
ci2p1d i2p1d 0 0.3p
ci2p1db i2p1db 0 0.3p
cstb stb 0 0.3p
creva reva 0 0.3p
crevab revab 0 0.3p
crevi revi 0 0.3p
crevib revib 0 0.3p
cr1 r1 0 0.3p
cr1b r1b 0 0.3p
cr2 r2 0 0.3p
cr2b r2b 0 0.3p
cf1 f1 0 0.3p
cf2 f2 0 0.3p
czeroa zeroa 0 0.3p
czeroab zeroab 0 0.3p
cg20a g20a 0 0.3p
cg20ab g20ab 0 0.3p
cg24a g24a 0 0.3p
cg24ab g24ab 0 0.3p
csettlea settlea 0 0.3p
csettleab settleab 0 0.3p
cpda pda 0 0.3p
cpdab pdab 0 0.3p

* sequencer inputs behind the down shifters
xld1 d1l d1 vddl 0 sg13g2_buf_1
xld2 d2l d2 vddl 0 sg13g2_buf_1

.control
set num_threads=1
save vdda vddl p1 p1b p2 p2b p1d p1db p2d p2db stb clk x1.clka x1.clkab pd pda pdab zero zeroa zeroab rev reva revab rst1 x1.rst1a x1.rst1ab rst2 x1.rst2a x1.rst2ab force1 f1 x1.f1b force2 f2 x1.f2b g20 g20a g20ab g24 g24a g24ab settle settlea settleab d1a d2a d1 d2
tran 10n 85u 0 50n
rusage all
echo "clocks_cross: transient done"

* set the thresholds
meas tran vdda_v find v(vdda) at=2u
meas tran vddl_v find v(vddl) at=2u
let half = vdda_v/2
let halfl = vddl_v/2
let lo = vdda_v/10
let hi = vdda_v*9/10
let lol = vddl_v/10
let hil = vddl_v*9/10
let flips = 1
let worst = 0

* check full swing after each edge and the delay at mid-rail
meas tran clk_hi min v(x1.clka) from=10u to=29u
meas tran clk_lo max v(x1.clka) from=35u to=54u
meas tran clk_bhi min v(x1.clkab) from=35u to=54u
meas tran clk_blo max v(x1.clkab) from=10u to=29u
meas tran clk_tr trig v(clk) val=$&halfl rise=1 td=4u targ v(x1.clka) val=$&half rise=1 td=4u
meas tran clk_tf trig v(clk) val=$&halfl fall=1 td=29u targ v(x1.clka) val=$&half fall=1 td=29u
let flips = flips * (clk_hi > hi) * (clk_lo < lo) * (clk_bhi > hi) * (clk_blo < lo)
let worst = max(worst, max(clk_tr, clk_tf))
meas tran pd_hi min v(pda) from=10u to=29u
meas tran pd_lo max v(pda) from=35u to=54u
meas tran pd_bhi min v(pdab) from=35u to=54u
meas tran pd_blo max v(pdab) from=10u to=29u
meas tran pd_tr trig v(pd) val=$&halfl rise=1 td=4u targ v(pda) val=$&half rise=1 td=4u
meas tran pd_tf trig v(pd) val=$&halfl fall=1 td=29u targ v(pda) val=$&half fall=1 td=29u
let flips = flips * (pd_hi > hi) * (pd_lo < lo) * (pd_bhi > hi) * (pd_blo < lo)
let worst = max(worst, max(pd_tr, pd_tf))
meas tran zero_hi min v(zeroa) from=10u to=29u
meas tran zero_lo max v(zeroa) from=35u to=54u
meas tran zero_bhi min v(zeroab) from=35u to=54u
meas tran zero_blo max v(zeroab) from=10u to=29u
meas tran zero_tr trig v(zero) val=$&halfl rise=1 td=4u targ v(zeroa) val=$&half rise=1 td=4u
meas tran zero_tf trig v(zero) val=$&halfl fall=1 td=29u targ v(zeroa) val=$&half fall=1 td=29u
let flips = flips * (zero_hi > hi) * (zero_lo < lo) * (zero_bhi > hi) * (zero_blo < lo)
let worst = max(worst, max(zero_tr, zero_tf))
meas tran rev_hi min v(reva) from=10u to=29u
meas tran rev_lo max v(reva) from=35u to=54u
meas tran rev_bhi min v(revab) from=35u to=54u
meas tran rev_blo max v(revab) from=10u to=29u
meas tran rev_tr trig v(rev) val=$&halfl rise=1 td=4u targ v(reva) val=$&half rise=1 td=4u
meas tran rev_tf trig v(rev) val=$&halfl fall=1 td=29u targ v(reva) val=$&half fall=1 td=29u
let flips = flips * (rev_hi > hi) * (rev_lo < lo) * (rev_bhi > hi) * (rev_blo < lo)
let worst = max(worst, max(rev_tr, rev_tf))
meas tran rst1_hi min v(x1.rst1a) from=10u to=29u
meas tran rst1_lo max v(x1.rst1a) from=35u to=54u
meas tran rst1_bhi min v(x1.rst1ab) from=35u to=54u
meas tran rst1_blo max v(x1.rst1ab) from=10u to=29u
meas tran rst1_tr trig v(rst1) val=$&halfl rise=1 td=4u targ v(x1.rst1a) val=$&half rise=1 td=4u
meas tran rst1_tf trig v(rst1) val=$&halfl fall=1 td=29u targ v(x1.rst1a) val=$&half fall=1 td=29u
let flips = flips * (rst1_hi > hi) * (rst1_lo < lo) * (rst1_bhi > hi) * (rst1_blo < lo)
let worst = max(worst, max(rst1_tr, rst1_tf))
meas tran rst2_hi min v(x1.rst2a) from=10u to=29u
meas tran rst2_lo max v(x1.rst2a) from=35u to=54u
meas tran rst2_bhi min v(x1.rst2ab) from=35u to=54u
meas tran rst2_blo max v(x1.rst2ab) from=10u to=29u
meas tran rst2_tr trig v(rst2) val=$&halfl rise=1 td=4u targ v(x1.rst2a) val=$&half rise=1 td=4u
meas tran rst2_tf trig v(rst2) val=$&halfl fall=1 td=29u targ v(x1.rst2a) val=$&half fall=1 td=29u
let flips = flips * (rst2_hi > hi) * (rst2_lo < lo) * (rst2_bhi > hi) * (rst2_blo < lo)
let worst = max(worst, max(rst2_tr, rst2_tf))
meas tran force1_hi min v(f1) from=10u to=29u
meas tran force1_lo max v(f1) from=35u to=54u
meas tran force1_bhi min v(x1.f1b) from=35u to=54u
meas tran force1_blo max v(x1.f1b) from=10u to=29u
meas tran force1_tr trig v(force1) val=$&halfl rise=1 td=4u targ v(f1) val=$&half rise=1 td=4u
meas tran force1_tf trig v(force1) val=$&halfl fall=1 td=29u targ v(f1) val=$&half fall=1 td=29u
let flips = flips * (force1_hi > hi) * (force1_lo < lo) * (force1_bhi > hi) * (force1_blo < lo)
let worst = max(worst, max(force1_tr, force1_tf))
meas tran force2_hi min v(f2) from=10u to=29u
meas tran force2_lo max v(f2) from=35u to=54u
meas tran force2_bhi min v(x1.f2b) from=35u to=54u
meas tran force2_blo max v(x1.f2b) from=10u to=29u
meas tran force2_tr trig v(force2) val=$&halfl rise=1 td=4u targ v(f2) val=$&half rise=1 td=4u
meas tran force2_tf trig v(force2) val=$&halfl fall=1 td=29u targ v(f2) val=$&half fall=1 td=29u
let flips = flips * (force2_hi > hi) * (force2_lo < lo) * (force2_bhi > hi) * (force2_blo < lo)
let worst = max(worst, max(force2_tr, force2_tf))
meas tran g20_hi min v(g20a) from=10u to=29u
meas tran g20_lo max v(g20a) from=35u to=54u
meas tran g20_bhi min v(g20ab) from=35u to=54u
meas tran g20_blo max v(g20ab) from=10u to=29u
meas tran g20_tr trig v(g20) val=$&halfl rise=1 td=4u targ v(g20a) val=$&half rise=1 td=4u
meas tran g20_tf trig v(g20) val=$&halfl fall=1 td=29u targ v(g20a) val=$&half fall=1 td=29u
let flips = flips * (g20_hi > hi) * (g20_lo < lo) * (g20_bhi > hi) * (g20_blo < lo)
let worst = max(worst, max(g20_tr, g20_tf))
meas tran g24_hi min v(g24a) from=10u to=29u
meas tran g24_lo max v(g24a) from=35u to=54u
meas tran g24_bhi min v(g24ab) from=35u to=54u
meas tran g24_blo max v(g24ab) from=10u to=29u
meas tran g24_tr trig v(g24) val=$&halfl rise=1 td=4u targ v(g24a) val=$&half rise=1 td=4u
meas tran g24_tf trig v(g24) val=$&halfl fall=1 td=29u targ v(g24a) val=$&half fall=1 td=29u
let flips = flips * (g24_hi > hi) * (g24_lo < lo) * (g24_bhi > hi) * (g24_blo < lo)
let worst = max(worst, max(g24_tr, g24_tf))
meas tran settle_hi min v(settlea) from=10u to=29u
meas tran settle_lo max v(settlea) from=35u to=54u
meas tran settle_bhi min v(settleab) from=35u to=54u
meas tran settle_blo max v(settleab) from=10u to=29u
meas tran settle_tr trig v(settle) val=$&halfl rise=1 td=4u targ v(settlea) val=$&half rise=1 td=4u
meas tran settle_tf trig v(settle) val=$&halfl fall=1 td=29u targ v(settlea) val=$&half fall=1 td=29u
let flips = flips * (settle_hi > hi) * (settle_lo < lo) * (settle_bhi > hi) * (settle_blo < lo)
let worst = max(worst, max(settle_tr, settle_tf))

* check the down shifters
meas tran d1_hi min v(d1) from=10u to=29u
meas tran d1_lo max v(d1) from=35u to=54u
meas tran d1_tr trig v(d1a) val=$&half rise=1 td=4u targ v(d1) val=$&halfl rise=1 td=4u
meas tran d1_tf trig v(d1a) val=$&half fall=1 td=29u targ v(d1) val=$&halfl fall=1 td=29u
let flips = flips * (d1_hi > hil) * (d1_lo < lol)
let worst = max(worst, max(d1_tr, d1_tf))
meas tran d2_hi min v(d2) from=10u to=29u
meas tran d2_lo max v(d2) from=35u to=54u
meas tran d2_tr trig v(d2a) val=$&half rise=1 td=4u targ v(d2) val=$&halfl rise=1 td=4u
meas tran d2_tf trig v(d2a) val=$&half fall=1 td=29u targ v(d2) val=$&halfl fall=1 td=29u
let flips = flips * (d2_hi > hil) * (d2_lo < lol)
let worst = max(worst, max(d2_tr, d2_tf))
let worst_delay_ns = worst*1e9
print flips worst_delay_ns

* measure the phase gaps at this crossing, both polarities, and the strobe lead
meas tran a_p1 when v(p1)=$&half fall=1 td=30u
meas tran a_p1b when v(p1b)=$&half rise=1 td=30u
meas tran a_p1d when v(p1d)=$&half fall=1 td=30u
meas tran a_p1db when v(p1db)=$&half rise=1 td=30u
meas tran a_p2 when v(p2)=$&half rise=1 td=30u
meas tran a_p2b when v(p2b)=$&half fall=1 td=30u
meas tran a_p2d when v(p2d)=$&half rise=1 td=30u
meas tran a_p2db when v(p2db)=$&half fall=1 td=30u
meas tran a_stb when v(stb)=$&half rise=1 td=30u
meas tran b_p2 when v(p2)=$&half fall=1 td=55u
meas tran b_p2b when v(p2b)=$&half rise=1 td=55u
meas tran b_p2d when v(p2d)=$&half fall=1 td=55u
meas tran b_p2db when v(p2db)=$&half rise=1 td=55u
meas tran b_p1 when v(p1)=$&half rise=1 td=55u
meas tran b_p1b when v(p1b)=$&half fall=1 td=55u
meas tran b_p1d when v(p1d)=$&half rise=1 td=55u
meas tran b_p1db when v(p1db)=$&half fall=1 td=55u
let close12 = min(min(a_p2, a_p2b), min(a_p2d, a_p2db))
let gap12 = close12 - max(max(a_p1, a_p1b), max(a_p1d, a_p1db))
let gap21 = min(min(b_p1, b_p1b), min(b_p1d, b_p1db)) - max(max(b_p2, b_p2b), max(b_p2d, b_p2db))
let non_overlap_ns = min(gap12, gap21)*1e9
let dp1 = min(a_p1d, a_p1db) - max(a_p1, a_p1b)
let dp2 = min(b_p2d, b_p2db) - max(b_p2, b_p2b)
let bottom_plate_delay_ns = min(dp1, dp2)*1e9
let strobe_lead_ns = (close12 - a_stb)*1e9
print non_overlap_ns bottom_plate_delay_ns strobe_lead_ns

shell python3 -c "import os;p=open('/proc/%d/stat'%os.getppid()).read().split(')')[1].split()[1];s=open('/proc/'+p+'/stat').read().split(')')[1].split();print('cpu_s = %.2f'%((int(s[11])+int(s[12]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
