* comparator decision held by FORCE after a reset
.param offset=2m
vsup vdda 0 {vdd}
vss vss 0 0

* reset V1 of 0 with a small input of each sign
vcm cms 0 {vdd/2}
vpp pps 0 {vdd/2+offset/2}
vpn pns 0 {vdd/2-offset/2}
rpp pps inpa 1k
rpn cms inna 1k
rnp pns inpb 1k
rnn cms innb 1k

* strobe in phase 2 of every 50 us cycle
vstb stbs 0 pulse(0 {vdd} 25.17u 20n 20n 24.81u 50u)
rstb stbs stb 1k

* force for the strobe of the reset cycle and the phase 1 after it
* FORCE arrives 10 ns after CLK falls, as it leaves the clock block, and the
* strobe follows about 150 ns later, so the forced decision is taken at that strobe.
vf fs 0 pwl(0 0 75.01u 0 75.03u {vdd} 125.01u {vdd} 125.03u 0)
rf fs force 1k

xpos vdda vss inpa inna stb force dpos dbpos comp
xneg vdda vss inpb innb stb force dneg dbneg comp

* DAC driver gates of the integrator
cdp dpos 0 10f
cdbp dbpos 0 10f
cdn dneg 0 10f
cdbn dbneg 0 10f

.control
set num_threads=1
save v(dpos) v(dneg) v(stb) v(force) v(xpos.lp) v(xneg.ln) i(vsup)
tran 10n 230u

* delays from the start of each strobe edge
meas tran vdd_now max v(force)
let half = vdd_now / 2
let start = vdd_now / 10
let end = vdd_now * 0.9
meas tran t_decide trig v(stb) val=$&start rise=3 targ v(xpos.lp) val=$&half fall=3
meas tran t_force trig v(stb) val=$&start rise=2 targ v(dneg) val=$&half rise=1 td=75u
meas tran t_release trig v(stb) val=$&start rise=3 targ v(dneg) val=$&half fall=1 td=125u
let t_decide_ns = t_decide * 1e9
let t_force_ns = t_force * 1e9
let t_release_ns = t_release * 1e9
print t_decide_ns
print t_force_ns
print t_release_ns

* levels in each window on a 10 ns grid
linearize v(dpos) v(dneg) v(force) i(vsup)
let vdd_now = vecmax(v(force))
let dp = v(dpos)
let dn = v(dneg)
let hi = 0.9 * vdd_now
let lo = 0.1 * vdd_now
let free_ok = (dp[4900] gt hi) and (dn[4900] lt lo)
let forced_pos = vecmin(dp[10020,12490])
let forced_neg = vecmin(dn[10020,12490])
let held_ok = (forced_pos gt hi) and (forced_neg gt hi)
let follow_ok = (vecmin(dp[15020,17490]) gt hi) and (vecmax(dn[15020,17490]) lt lo)
let follow2_ok = (vecmin(dp[20020,22490]) gt hi) and (vecmax(dn[20020,22490]) lt lo)
echo "free decision $&free_ok, forced through phase 1 $&held_ok, follows after release $&follow_ok $&follow2_ok"
let forced_ok = free_ok and held_ok and follow_ok and follow2_ok

* no static current in reset or after the decision
let isup = i(vsup)
let idd_reset_na = -mean(isup[20500,22400]) * 1e9
let idd_eval_na = -mean(isup[18000,19900]) * 1e9

print forced_ok
print idd_reset_na
print idd_eval_na

* record the cost of the run
rusage all
.endc
.end
