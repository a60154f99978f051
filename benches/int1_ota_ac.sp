* int_ota loop gain on the drawn first integrator

* undrawn neighbours as schematic fixtures
* The bias generator, comparator and integrator 2 have no layout yet, so their
* schematic netlists are included here and only the drawn cells are extracted.
.include "$ROOT/build/xschem/bias_gen.spice"
.include "$ROOT/build/xschem/comp.spice"
.include "$ROOT/build/xschem/int2_cap.spice"
.include "$ROOT/build/xschem/int2_sw.spice"

* the loop-gain bench of the channel configuration
.include "$ROOT/benches/int_ota_ac.sp"
