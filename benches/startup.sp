shale-rail start-up from enable, 1 mA load unless iload is set
.include ../cells/ldo.spice
.include fixture.spice

.param iload=1m

vin vin 0 {vdd}
ven en_drive 0 pulse(0 1.8 2u 1n 1n 100u 200u)
ren en_drive en 1k
xref ref refsource
xcl vout loadcap
viset iset 0 {iload * 1000}
xload vout iset softload
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save v(vout) v(ref) v(en)
tran 2n 12u 0 5n
write startup.raw v(vout) v(ref) v(en)
.endc
.end
