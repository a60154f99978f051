* todzero offset after cancellation

.param ratio = 0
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
vreset reset_n 0 pwl(0 0 5u 0 5.02u {vddl})
vwake wake 0 pwl(0 0 20u 0 20.02u {vddl})

* sequencer in Icarus, halves of 8, gain 20
ain [clk reset_n wake d1_in d2_in] [dclk dreset dwake dd1 dd2] logic_in
.model logic_in adc_bridge in_low={0.3 * vddl} in_high={0.7 * vddl}
aseq [dclk dreset dwake dd1 dd2] [dphase dpd dsettle dzero drev drst1 drst2 dforce1 dforce2 dg20 dg24 dvalid] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/channel_sequencer_8"]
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

* channel with the DAC off
* REFP and REFN both sit on the excitation, so the reference switches still
* move but carry no charge.
xchannel inp inn top top vdda 0 vddl phase pd zero rev rst1 rst2 force1 force2 g20 g24 settle d1 d2 channel

* decisions into kit buffers, then back to the sequencer
xbd1 d1_in d1 vddl 0 sg13g2_buf_1
xbd2 d2_in d2 vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(vddl) v(phase) v(xchannel.v1p) v(xchannel.v1n) v(xchannel.vcm)
tran 100n 2.1m

* find the rising edges of the phase clock
* Eight settling cycles come first, then the shorted-input conversion and
* the bridge conversion, 16 cycles each. V1 is read at the end of each
* half's last integration, where integrator 2 would sample it.
meas tran logic_v find v(vddl) at=1u
let threshold = logic_v / 2
meas tran edge9 when v(phase)=$&threshold rise=9
meas tran edge16 when v(phase)=$&threshold rise=16
meas tran edge24 when v(phase)=$&threshold rise=24
meas tran edge32 when v(phase)=$&threshold rise=32
meas tran edge40 when v(phase)=$&threshold rise=40

* read VCM and V1
let v1 = v(xchannel.v1p) - v(xchannel.v1n)
let settle_end = edge9 - 1u
let first_zero = edge16 - 1u
let last_zero = edge24 - 1u
let first_bridge = edge32 - 1u
let last_bridge = edge40 - 1u
meas tran vcm_settle_v find v(xchannel.vcm) at=$&settle_end
meas tran v1_first_zero find v1 at=$&first_zero
meas tran v1_last_zero find v1 at=$&last_zero
meas tran v1_first_bridge find v1 at=$&first_bridge
meas tran v1_last_bridge find v1 at=$&last_bridge
print vcm_settle_v v1_first_zero v1_last_zero v1_first_bridge v1_last_bridge
.endc
.end
