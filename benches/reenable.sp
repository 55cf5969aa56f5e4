shale-rail re-enable from a charged output at 0, 1 and 10 mA
.include ../cells/ldo.spice
.include fixture.spice

* one regulator with its own enable resistor, reference, load capacitor and load
.subckt enable_case VIN EN_DRIVE VOUT ISET
ren EN_DRIVE en 1k
xref ref refsource
xcl VOUT loadcap
xload VOUT ISET softload
xdut VIN VOUT 0 ref en ldo
.ends enable_case

vin vin 0 {vdd}

* enabled at 1 us, low for 0.3 us from 14 us, low for 20 us from 32 us
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8 14u 1.8 14.001u 0 14.3u 0 14.301u 1.8
+ 32u 1.8 32.001u 0 52u 0 52.001u 1.8)

* The load is released 3 us before each EN fall, so the output is charged and settled
* when EN falls, and it steps on again with EN.
vgate gate 0 pwl(0 0 1u 0 1.1u 1 11u 1 11.1u 0 14.3u 0 14.4u 1 29u 1 29.1u 0
+ 52u 0 52.1u 1)
bset0 iset0 0 v = 0
bset1 iset1 0 v = v(gate)
bset10 iset10 0 v = 10 * v(gate)
xcase0 vin en_drive vout0 iset0 enable_case
xcase1 vin en_drive vout1 iset1 enable_case
xcase10 vin en_drive vout10 iset10 enable_case

.control
set num_threads=1
save v(vout0) v(vout1) v(vout10)
tran 2n 68u 0 5n
write reenable.raw v(vout0) v(vout1) v(vout10)
.endc
.end
