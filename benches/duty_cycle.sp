shale-rail duty cycle: enable, load steps, line step, disable, re-enable
.include ../cells/ldo.spice
.include fixture.spice

* supply steps from vdd down to 2.1 V and back
vin vin 0 pwl(0 {vdd} 31u {vdd} 33u 2.1 41u 2.1 43u {vdd})

* enabled at 1 us, disabled at 51 us, enabled again at 59 us from half charge
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8 51u 1.8 51.001u 0 59u 0 59.001u 1.8)
ren en_drive en 1k

* 1 mA, 10 mA from 11 us to 21 us with 100 ns edges, none while disabled.
* The load comes back 1 us after the re-enable, after ready (0.6 to 0.75 us after EN),
* because 1 mA would empty the half-charged output before the regulator drives it.
viset iset 0 pwl(0 1 11u 1 11.1u 10 21u 10 21.1u 1 51u 1 51.1u 0 60u 0 60.1u 1)
xload vout iset softload

xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save v(vout) v(vin)
tran 5n 69u 0 10n
write duty_cycle.raw v(vout) v(vin)
.endc
.end
