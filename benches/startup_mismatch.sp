shale-rail start-up and re-enable under mismatch, 1 mA load unless iload is set
.include ../cells/ldo.spice
.include fixture.spice

.param iload=1m

vin vin 0 {vdd}

* start-up from an empty output at 0.5 us; EN low for 0.3 us from 8 us
ven en_drive 0 pwl(0 0 0.5u 0 0.501u 1.8 8u 1.8 8.001u 0 8.3u 0 8.301u 1.8)
ren en_drive en 1k
xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

* The load is on through the start-up (the soft load fades out while the output is
* below 0.2 V), is released 2.5 us before EN falls, so the output is charged and settled
* when EN falls, and steps on again with the re-enable. At 1 and 10 mA the output empties
* within tens of ns of EN falling, so that re-enable is a second start from empty.
viset iset 0 pwl(0 {iload * 1000} 5.4u {iload * 1000} 5.5u 0 8.3u 0 8.4u {iload * 1000})
xload vout iset softload

* 20 ns at most: 50 ns moved the ss_cold start-up by 0.2 us
.control
set num_threads=1
save v(vout)
tran 5n 13u 0 20n
write startup_mismatch.raw v(vout)
.endc
.end
