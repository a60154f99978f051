* todzero model parameters: comparator threshold

vsup vdda 0 {vdd}
vss vss 0 0

* input ramps of each direction about VDDA/2
* Each differential input moves by 0.1 mV a strobe, from -2 mV up and from +2 mV down.
.param span = 2m
vup inpa 0 pwl(0 {vdd/2 - span/2} 80u {vdd/2 + span/2})
vun inna 0 pwl(0 {vdd/2 + span/2} 80u {vdd/2 - span/2})
vdp inpb 0 pwl(0 {vdd/2 + span/2} 80u {vdd/2 - span/2})
vdn innb 0 pwl(0 {vdd/2 - span/2} 80u {vdd/2 + span/2})
rup inpa ina 1k
run inna inb 1k
rdp inpb inc 1k
rdn innb ind 1k
* The inputs carry 100 fF, as V1 and V2 carry far more, because 1 kOhm into
* gate capacitance alone stopped the run at tt with "timestep too small".
cina ina 0 100f
cinb inb 0 100f
cinc inc 0 100f
cind ind 0 100f

* strobe every 2 us, high for 1 us
vstb stbs 0 pulse(0 {vdd} 1u 20n 20n 0.98u 2u)
rstb stbs stb 1k
vforce force 0 0

xup vdda vss ina inb stb force dup dbup comp
xdown vdda vss inc ind stb force ddown dbdown comp

* DAC driver gates of the integrator
cdup dup 0 10f
cdbup dbup 0 10f
cddown ddown 0 10f
cdbdown dbdown 0 10f

.control
set num_threads=1
save v(dup) v(ddown)
tran 10n 81u 0 100n

* read each decision late in its strobe, with the input at the strobe edge
linearize v(dup) v(ddown)
let up = v(dup)
let down = v(ddown)
let k = 0
while k lt 40
  let iread = floor((k * 2e-6 + 1.9e-6) / 10e-9 + 0.5)
  let a = up[iread]
  let b = down[iread]
  let vin = 2 * 2e-3 / 80e-6 * (k * 2e-6 + 1e-6) - 2e-3
  echo "comparator $&k input $&vin up $&a down $&b"
  let k = k + 1
end
rusage all
.endc
.end
