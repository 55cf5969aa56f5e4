shale-rail supply ramp with EN tied to VIN, at 0, 1 and 10 mA
.include ../cells/ldo.spice
.include fixture.spice

* one regulator with EN tied to its own VIN, its reference, load capacitor and load
.subckt ramp_case VIN VOUT ISET
ren VIN en 1k
xref ref refsource
xcl VOUT loadcap
xload VOUT ISET softload
xdut VIN VOUT 0 ref en ldo
.ends ramp_case

* VIN from 0 to vdd from 1 us, in 10 us and in 1 us
vin_slow vin_slow 0 pwl(0 0 1u 0 11u {vdd})
vin_fast vin_fast 0 pwl(0 0 1u 0 2u {vdd})

vset0 iset0 0 0
vset1 iset1 0 1
vset10 iset10 0 10
xslow0 vin_slow vout_slow0 iset0 ramp_case
xslow1 vin_slow vout_slow1 iset1 ramp_case
xslow10 vin_slow vout_slow10 iset10 ramp_case
xfast0 vin_fast vout_fast0 iset0 ramp_case
xfast1 vin_fast vout_fast1 iset1 ramp_case
xfast10 vin_fast vout_fast10 iset10 ramp_case

.control
set num_threads=1
save v(vout_slow0) v(vout_slow1) v(vout_slow10) v(vout_fast0) v(vout_fast1) v(vout_fast10)
tran 2n 25.5u 0 20n
write supply_ramp.raw v(vout_slow0) v(vout_slow1) v(vout_slow10) v(vout_fast0)
+ v(vout_fast1) v(vout_fast10)
.endc
.end
