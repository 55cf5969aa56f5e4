shale-rail dropout at 10 mA
.include ../cells/ldo.spice
.include fixture.spice

* regulated at 2.6 V, then the supply falls 10 mV/us to 1.6 V
vin vin 0 pwl(0 2.6 15u 2.6 115u 1.6)
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8)
ren en_drive en 1k
viset iset 0 pwl(0 0 5u 0 6u 10)
xload vout iset softload
xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save v(vout) v(vin)
tran 20n 115u 0 100n
write dropout.raw v(vout) v(vin)
.endc
.end
