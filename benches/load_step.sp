shale-rail load step 0 to 10 mA, 100 ns edges, repeated after each release
.include ../cells/ldo.spice
.include fixture.spice

vin vin 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8)
ren en_drive en 1k
xref ref refsource
xcl vout loadcap

* first step from a settled output at 15 us; each later step follows a
* release by 0.2, 0.5, 1, 2 and 3 us
viset iset 0 pwl(0 0 15u 0 15.1u 10
+ 20u 10 20.1u 0 20.3u 0 20.4u 10
+ 25u 10 25.1u 0 25.6u 0 25.7u 10
+ 30u 10 30.1u 0 31.1u 0 31.2u 10
+ 36u 10 36.1u 0 38.1u 0 38.2u 10
+ 43u 10 43.1u 0 46.1u 0 46.2u 10
+ 51u 10)
xload vout iset softload
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save v(vout)
tran 2n 51u 0 5n
write load_step.raw v(vout)
.endc
.end
