* todzero channel conversion at +75% of full scale

.param ratio = 1.875e-3
.include "$ROOT/spice/channel.sp"
.include "$ROOT/benches/bridge.sp"

* supplies
* The battery ramps from 0 V, so every OTA starts from ground. The bridge has
* its own excitation source, so vsup carries the channel alone.
vsup vdda 0 pwl(0 0 10u {vdd})
vlogic vddl 0 {vddl}
vexc top 0 pwl(0 0 10u {vdd})
xbridge top 0 inp inn bridge ratio={ratio}

* bench clock and start
vclk clk 0 pulse(0 {vddl} 10u 20n 20n {25u - 20n} 50u)

* time points after each clock edge
* The pulse only adds breakpoints 100 to 250 ns after every CLK edge. Without them a
* 66 ns step across the first delay stage of the clock generator turned the
* comparators' solution NaN at -40 C, and the run stopped.
vpace pace 0 pulse(0 1 10.1u 50n 50n 50n 25u)
rpace pace 0 1meg
vreset reset_n 0 pwl(0 0 5u 0 5.02u {vddl})
vwake wake 0 pwl(0 0 20u 0 20.02u {vddl})

* sequencer in Icarus, halves of 32, gain 20
ain [clk reset_n wake d1_in d2_in] [dclk dreset dwake dd1 dd2] logic_in
* One threshold, so that an edge never passes through an unknown state, which
* the sequencer would take as a second clock edge.
.model logic_in adc_bridge in_low={0.5 * vddl} in_high={0.5 * vddl}
aseq [dclk dreset dwake dd1 dd2] [dphase dpd dsettle dzero drev drst1 drst2 dforce1 dforce2 dg20 dg24 dvalid] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/channel_sequencer_32"]
aout [dphase dpd dsettle dzero drev drst1 drst2 dforce1 dforce2 dg20 dg24 dvalid]
+ [sphase spd ssettle szero srev srst1 srst2 sforce1 sforce2 sg20 sg24 valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

* kit buffers drive the level shifters
xbphase phase sphase vddl 0 sg13g2_buf_1
xbpd pd spd vddl 0 sg13g2_buf_1
xbsettle settle ssettle vddl 0 sg13g2_buf_1
xbzero zero szero vddl 0 sg13g2_buf_1
xbrev rev srev vddl 0 sg13g2_buf_1
xbrst1 rst1 srst1 vddl 0 sg13g2_buf_1
xbrst2 rst2 srst2 vddl 0 sg13g2_buf_1
xbforce1 force1 sforce1 vddl 0 sg13g2_buf_1
xbforce2 force2 sforce2 vddl 0 sg13g2_buf_1
xbg20 g20 sg20 vddl 0 sg13g2_buf_1
xbg24 g24 sg24 vddl 0 sg13g2_buf_1

* channel
xchannel inp inn top 0 vdda 0 vddl phase pd zero rev rst1 rst2 force1 force2 g20 g24 settle d1 d2 channel

* decisions into kit buffers, then back to the sequencer
xbd1 d1_in d1 vddl 0 sg13g2_buf_1
xbd2 d2_in d2 vddl 0 sg13g2_buf_1

* order the matrix at -40 C as at 27 C
* Sparse picks its pivots once, at the first time point, where every device is
* off. The default pivtol of 1e-13 S rejects most diagonals there at -40 C, and
* the fill-in tripled the cost of each iteration at ss_cold.
.option pivtol=1e-20

.control
set num_threads=1
save v(vddl) v(top) valid i(vsup) v(xchannel.v1p) v(xchannel.v1n) v(xchannel.v2p) v(xchannel.v2n) v(d1) v(d2) v(phase)
tran 100n 7m 0 250n

* supply current over the bridge conversion
* The ZERO conversion reports at the first valid pulse, one cycle into the bridge conversion.
meas tran logic_v find v(vddl) at=1u
let threshold = logic_v / 2
meas tran bridge_start when v(valid)=$&threshold rise=1
meas tran bridge_end when v(valid)=$&threshold rise=2
meas tran isup avg i(vsup) from=$&bridge_start to=$&bridge_end
let idd_ua = -isup * 1e6
print idd_ua

* read V2 and the excitation late in each conversion's last phase 2
* The final strobe has decided by then and integrator 2 still holds.
let v2 = v(xchannel.v2p) - v(xchannel.v2n)
let zero_hold = bridge_start - 1u
let bridge_hold = bridge_end - 1u
meas tran v2_zero_v find v2 at=$&zero_hold
meas tran v2_bridge_v find v2 at=$&bridge_hold
meas tran vexc_v find v(top) at=$&bridge_hold
print v2_zero_v v2_bridge_v vexc_v

* record the cost of the run
rusage all
.endc
.end
