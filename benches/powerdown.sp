* bias generator power down
vsup vsrc 0 {vdd}
rsup vsrc vdda 10
cdec vdda 0 100p

vpd pdsrc 0 {vdd}
vpdb pdbsrc 0 0
rpd pdsrc pd 1k
rpdb pdbsrc pdb 1k

x1 vdda 0 pd pdb vcm ib1 ib2 ib3 ib4 bias_gen

* load outputs with diode-connected NMOS
xl1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xl2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xl3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xl4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
cvcm vcm 0 200f

.control
set num_threads=1
tran 100n 200u
meas tran isup avg i(vsup) from=150u to=200u
let idd_na = -isup * 1e9
print idd_na

* record the cost of the run
rusage all
.endc
.end
