shale-rail power-down input current
.include ../cells/ldo.spice
.include fixture.spice

vin vin 0 {vdd}

* regulate first, so the disabled state is reached from a live output
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8 10u 1.8 10.001u 0)
ren en_drive en 1k
xref ref refsource
xcl vout loadcap
viset iset 0 1
xload vout iset softload
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save i(vin) v(vout)
tran 10n 60u 0 50n
meas tran iin avg i(vin) from=40u to=60u
meas tran vout_off max v(vout) from=40u to=60u
let ipd = -iin * 1e6
let vout_mv = vout_off * 1e3
echo "ipd_ua = $&ipd"
echo "vout_off_mv = $&vout_mv"
.endc
.end
