shale-rail quiescent current, no load
.include ../cells/ldo.spice
.include fixture.spice

vin vin 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8)
ren en_drive en 1k
xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save i(vin) v(vout)
tran 5n 30u 0 20n
meas tran iin avg i(vin) from=20u to=30u
meas tran vout_end avg v(vout) from=20u to=30u
let iq = -iin * 1e6
echo "iq_ua = $&iq"
echo "vout_v = $&vout_end"
.endc
.end
