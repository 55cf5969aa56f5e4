shale-rail output accuracy over load, line and load regulation
.include ../cells/ldo.spice
.include fixture.spice

* load swept 0 to 10 mA at vdd, then the supply swept 2.1 to 3.3 V at 1 mA
vin vin 0 pwl(0 {vdd} 40u {vdd} 41u 2.1 46u 2.1 56u 3.3 61u 3.3)
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8)
ren en_drive en 1k
viset iset 0 pwl(0 0 10u 0 35u 10 40u 10 41u 1)
xload vout iset softload
xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save v(vout) v(vin)
tran 10n 61u 0 50n
write line_load.raw v(vout) v(vin)
.endc
.end
