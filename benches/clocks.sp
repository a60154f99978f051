* clock block phases and gating
.param tcyc=50u trise=20n
.param t0=5u

* supplies ramp up, so the operating point is the trivial one at zero
vsup vdda 0 pwl(0 0 1u {vdd})
vlog vddl 0 pwl(0 0 1u {vddl})

* sequencer outputs: 1.2 V sources with 20 ns edges into kit buffers
* RST1 and REV change at falling CLK edges, as the sequencer does
vclk clks 0 pulse(0 {vddl} {t0} {trise} {trise} {tcyc/2-trise} {tcyc})
vrst1 rst1s 0 pwl(0 0 {t0+tcyc/2} 0 {t0+tcyc/2+trise} {vddl} {t0+3*tcyc/2} {vddl} {t0+3*tcyc/2+trise} 0)
vrst2 rst2s 0 pwl(0 0 {t0+3*tcyc/2} 0 {t0+3*tcyc/2+trise} {vddl} {t0+5*tcyc/2} {vddl} {t0+5*tcyc/2+trise} 0)
vrev revs 0 pwl(0 0 {t0+3*tcyc/2} 0 {t0+3*tcyc/2+trise} {vddl})
vpd pds 0 0
vzero zeros 0 0
vforce1 force1s 0 0
vforce2 force2s 0 0
vg20 g20s 0 {vddl}
vg24 g24s 0 0
vsettle settles 0 0
rclk clks clki 1k
rrst1 rst1s rst1i 1k
rrst2 rst2s rst2i 1k
rrev revs revi_in 1k
rpd pds pdi 1k
rzero zeros zeroi 1k
rforce1 force1s force1i 1k
rforce2 force2s force2i 1k
rg20 g20s g20i 1k
rg24 g24s g24i 1k
rsettle settles settlei 1k
cclk clki 0 10f
crst1 rst1i 0 10f
crst2 rst2i 0 10f
crev revi_in 0 10f
cpdi pdi 0 10f
czeroi zeroi 0 10f
cforce1 force1i 0 10f
cforce2 force2i 0 10f
cg20i g20i 0 10f
cg24i g24i 0 10f
csettlei settlei 0 10f
xbclk clk clki vddl 0 sg13g2_buf_1
xbrst1 rst1 rst1i vddl 0 sg13g2_buf_1
xbrst2 rst2 rst2i vddl 0 sg13g2_buf_1
xbrev rev revi_in vddl 0 sg13g2_buf_1
xbpd pd pdi vddl 0 sg13g2_buf_1
xbzero zero zeroi vddl 0 sg13g2_buf_1
xbforce1 force1 force1i vddl 0 sg13g2_buf_1
xbforce2 force2 force2i vddl 0 sg13g2_buf_1
xbg20 g20 g20i vddl 0 sg13g2_buf_1
xbg24 g24 g24i vddl 0 sg13g2_buf_1
xbsettle settle settlei vddl 0 sg13g2_buf_1

* comparator decisions at VDDA level
vd1 d1s 0 pwl(0 0 {t0+tcyc} 0 {t0+tcyc+trise} {vdd})
vd2 d2s 0 pwl(0 0 1u {vdd} {t0+tcyc} {vdd} {t0+tcyc+trise} 0)
rd1 d1s d1a 1k
rd2 d2s d2a 1k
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
ci1 i2p1 0 0.3p
ci2 i2p1b 0 0.3p
ci3 i2p1d 0 0.3p
ci4 i2p1db 0 0.3p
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
czero zeroa 0 0.3p
czerob zeroab 0 0.3p
cg20 g20a 0 0.3p
cg20b g20ab 0 0.3p
cg24 g24a 0 0.3p
cg24b g24ab 0 0.3p
csettle settlea 0 0.3p
csettleb settleab 0 0.3p
cpd pda 0 0.3p
cpdb pdab 0 0.3p

* sequencer inputs behind the down shifters
xld1 d1l d1 vddl 0 sg13g2_buf_1
xld2 d2l d2 vddl 0 sg13g2_buf_1

.control
set num_threads=1
save vdda vsup#branch clk p1 p1b p2 p2b p1d p1db p2d p2db i2p1 i2p1b i2p1d i2p1db stb
+ reva revi r1 r1b r2 r2b d1 d2
tran 10n 160u 0 50n
rusage all
echo "clocks: transient done"

* set the mid-rail threshold
meas tran vdda_v find v(vdda) at=2u
let half = vdda_v/2
let lo = vdda_v/10
let hi = vdda_v*9/10

* phase 1 to phase 2 at the falling CLK edge in which RST2 ends
* Every copy of a phase counts, both polarities, gated copies included.
let tf = 130u
meas tran a_p1 when v(p1)=$&half fall=1 td=$&tf
meas tran a_p1b when v(p1b)=$&half rise=1 td=$&tf
meas tran a_p1d when v(p1d)=$&half fall=1 td=$&tf
meas tran a_p1db when v(p1db)=$&half rise=1 td=$&tf
meas tran a_i2 when v(i2p1)=$&half fall=1 td=$&tf
meas tran a_i2b when v(i2p1b)=$&half rise=1 td=$&tf
meas tran a_i2d when v(i2p1d)=$&half fall=1 td=$&tf
meas tran a_i2db when v(i2p1db)=$&half rise=1 td=$&tf
meas tran a_r2 when v(r2)=$&half fall=1 td=$&tf
meas tran a_r2b when v(r2b)=$&half rise=1 td=$&tf
meas tran a_p2 when v(p2)=$&half rise=1 td=$&tf
meas tran a_p2b when v(p2b)=$&half fall=1 td=$&tf
meas tran a_p2d when v(p2d)=$&half rise=1 td=$&tf
meas tran a_p2db when v(p2db)=$&half fall=1 td=$&tf
meas tran a_stb when v(stb)=$&half rise=1 td=$&tf

* phase 2 to phase 1 at the rising CLK edge in which R2 closes and I2P1 runs
let tr = 105u
meas tran b_p2 when v(p2)=$&half fall=1 td=$&tr
meas tran b_p2b when v(p2b)=$&half rise=1 td=$&tr
meas tran b_p2d when v(p2d)=$&half fall=1 td=$&tr
meas tran b_p2db when v(p2db)=$&half rise=1 td=$&tr
meas tran b_p1 when v(p1)=$&half rise=1 td=$&tr
meas tran b_p1b when v(p1b)=$&half fall=1 td=$&tr
meas tran b_p1d when v(p1d)=$&half rise=1 td=$&tr
meas tran b_p1db when v(p1db)=$&half fall=1 td=$&tr
meas tran b_i2 when v(i2p1)=$&half rise=1 td=$&tr
meas tran b_i2b when v(i2p1b)=$&half fall=1 td=$&tr
meas tran b_i2d when v(i2p1d)=$&half rise=1 td=$&tr
meas tran b_i2db when v(i2p1db)=$&half fall=1 td=$&tr
meas tran b_r2 when v(r2)=$&half rise=1 td=$&tr
meas tran b_r2b when v(r2b)=$&half fall=1 td=$&tr

* R1 closes at the rising edge at 55 us and opens at the falling edge at 80 us
let tr1 = 55u
meas tran c_p2 when v(p2)=$&half fall=1 td=$&tr1
meas tran c_p2b when v(p2b)=$&half rise=1 td=$&tr1
meas tran c_p2d when v(p2d)=$&half fall=1 td=$&tr1
meas tran c_p2db when v(p2db)=$&half rise=1 td=$&tr1
* Search R1 from the rise of RST1 on, so that an early R1 gives a negative gap.
meas tran c_r1 when v(r1)=$&half rise=1 td=30u
meas tran c_r1b when v(r1b)=$&half fall=1 td=30u
let tf1 = 80u
meas tran d_r1 when v(r1)=$&half fall=1 td=$&tf1
meas tran d_r1b when v(r1b)=$&half rise=1 td=$&tf1
meas tran d_p2 when v(p2)=$&half rise=1 td=$&tf1
meas tran d_p2b when v(p2b)=$&half fall=1 td=$&tf1
meas tran d_p2d when v(p2d)=$&half rise=1 td=$&tf1
meas tran d_p2db when v(p2db)=$&half fall=1 td=$&tf1

* gaps from the last switch of one phase to open to the first of the next to close
let open12 = max(max(max(a_p1, a_p1b), max(a_p1d, a_p1db)), max(max(a_i2, a_i2b), max(a_i2d, a_i2db)))
let open12 = max(open12, max(a_r2, a_r2b))
let close12 = min(min(a_p2, a_p2b), min(a_p2d, a_p2db))
let gap12 = close12 - open12
let open21 = max(max(b_p2, b_p2b), max(b_p2d, b_p2db))
let close21 = min(min(min(b_p1, b_p1b), min(b_p1d, b_p1db)), min(min(b_i2, b_i2b), min(b_i2d, b_i2db)))
let close21 = min(close21, min(b_r2, b_r2b))
let gap21 = close21 - open21
let gap21_r1 = min(c_r1, c_r1b) - max(max(c_p2, c_p2b), max(c_p2d, c_p2db))
let gap12_r1 = min(min(d_p2, d_p2b), min(d_p2d, d_p2db)) - max(d_r1, d_r1b)
let non_overlap_ns = min(min(gap12, gap21), min(gap12_r1, gap21_r1))*1e9
print gap12 gap21 gap12_r1 gap21_r1
print non_overlap_ns

* bottom-plate copies open after the summing-node copies, both polarities
let dp1 = min(min(a_p1d, a_p1db), min(a_i2d, a_i2db)) - max(max(a_p1, a_p1b), max(a_i2, a_i2b))
let dp2 = min(b_p2d, b_p2db) - max(b_p2, b_p2b)
let bottom_plate_delay_ns = min(dp1, dp2)*1e9
print dp1 dp2
print bottom_plate_delay_ns

* comparator strobe between the phases
* STB rises after the phase-1 summing-node switches have opened and must lead
* the first phase-2 switch, because Cs2 loading V1 as P2 closes flipped
* comparator 1's decisions when the strobe came with P2.
let strobe_lead_ns = (close12 - a_stb)*1e9
let strobe_after_open_ns = (a_stb - max(max(a_p1, a_p1b), max(a_i2, a_i2b)))*1e9
print strobe_lead_ns strobe_after_open_ns

* edges on 1 pF
meas tran p1_rise_s trig v(p1) val=$&lo rise=1 td=$&tr targ v(p1) val=$&hi rise=1 td=$&tr
meas tran p1d_fall_s trig v(p1d) val=$&hi fall=1 td=$&tf targ v(p1d) val=$&lo fall=1 td=$&tf
let p1_rise_ns = p1_rise_s*1e9
let p1d_fall_ns = p1d_fall_s*1e9
print p1_rise_ns p1d_fall_ns

* R1 and R2 close in phase 1 only, although RST1 and RST2 rise a phase early
meas tran r1_in_phase2 max v(r1) from=30u to=55u
meas tran r1_in_phase1 max v(r1) from=55u to=80u
meas tran r1_after max v(r1) from=80.5u to=130u
meas tran r2_in_phase2 max v(r2) from=80u to=105u
meas tran r2_in_phase1 max v(r2) from=105u to=130u
let r1_in_phase2_v = r1_in_phase2
let r1_in_phase1_v = r1_in_phase1
let r1_after_v = r1_after
let r2_in_phase2_v = r2_in_phase2
let r2_in_phase1_v = r2_in_phase1
print r1_in_phase2_v r1_in_phase1_v r1_after_v r2_in_phase2_v r2_in_phase1_v

* I2P1 suppressed while RST1 is high
meas tran i2_in_reset max v(i2p1) from=55u to=80u
meas tran i2_active max v(i2p1) from=105u to=130u
let i2p1_in_reset_v = i2_in_reset
let i2p1_active_v = i2_active
print i2p1_in_reset_v i2p1_active_v

* REVA at once, REVI at the start of the next phase 1
meas tran t_reva when v(reva)=$&half rise=1 td=79u
meas tran t_revi when v(revi)=$&half rise=1 td=80u
meas tran t_clk when v(clk)=0.6 rise=1 td=100u
meas tran t_p1 when v(p1)=$&half rise=1 td=100u
let reva_delay_ns = (t_reva - 80u)*1e9
let revi_after_clk_ns = (t_revi - t_clk)*1e9
let revi_before_p1_ns = (t_p1 - t_revi)*1e9
print reva_delay_ns revi_after_clk_ns revi_before_p1_ns

* down shifters
meas tran d1_high find v(d1) at=100u
meas tran d2_low find v(d2) at=100u
let d1_high_v = d1_high
let d2_low_v = d2_low
print d1_high_v d2_low_v

* VDDA current over a full cycle
meas tran isup avg i(vsup) from=105u to=155u
let idd_ua = -isup*1e6
print idd_ua

shell python3 -c "import os;p=open('/proc/%d/stat'%os.getppid()).read().split(')')[1].split()[1];s=open('/proc/'+p+'/stat').read().split(')')[1].split();print('cpu_s = %.2f'%((int(s[11])+int(s[12]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
