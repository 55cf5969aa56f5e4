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

* Enabled at 1 us, then low for 0.3, 1.5, 3, 6 and 20 us, each time 10 us after the
* edge before it.
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8
+ 11u 1.8 11.001u 0 11.3u 0 11.301u 1.8
+ 21.3u 1.8 21.301u 0 22.8u 0 22.801u 1.8
+ 32.8u 1.8 32.801u 0 35.8u 0 35.801u 1.8
+ 45.8u 1.8 45.801u 0 51.8u 0 51.801u 1.8
+ 61.8u 1.8 61.801u 0 81.8u 0 81.801u 1.8)

* The load is released 3 us before each EN fall, so the output is charged and settled
* when EN falls. After the 0.3 and 20 us lows it steps on again with EN, as a user may
* switch it, and empties the output before ready. After the 1.5, 3 and 6 us lows it comes
* back 1 us after EN, once ready (0.6 to 0.75 us after EN) has released VG, so that those
* cases meet the part-charged output they are for.
vgate gate 0 pwl(0 0 1u 0 1.1u 1 8u 1 8.1u 0
+ 11.3u 0 11.4u 1 18.3u 1 18.4u 0
+ 23.8u 0 23.9u 1 29.8u 1 29.9u 0
+ 36.8u 0 36.9u 1 42.8u 1 42.9u 0
+ 52.8u 0 52.9u 1 58.8u 1 58.9u 0
+ 81.8u 0 81.9u 1)
bset0 iset0 0 v = 0
bset1 iset1 0 v = v(gate)
bset10 iset10 0 v = 10 * v(gate)
xcase0 vin en_drive vout0 iset0 enable_case
xcase1 vin en_drive vout1 iset1 enable_case
xcase10 vin en_drive vout10 iset10 enable_case

.control
set num_threads=1
save v(vout0) v(vout1) v(vout10)
* A 20 ns step halves the run time against 5 ns. At ss_cold it reads the worst peak
* 0.02 points lower (1.88 against 1.90%) and the worst settling within 1 ns.
tran 5n 89u 0 20n
write reenable.raw v(vout0) v(vout1) v(vout10)
.endc
.end
