shale-rail VG clamp stability, output held above target with no load, current steps into VG
.include ../cells/ldo.spice
.include fixture.spice

.param iload=0

vin vin 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8)
ren en_drive en 1k
xref ref refsource
xcl vout loadcap
viset iset 0 {iload * 1000}
xload vout iset softload
xdut vin vout 0 ref en ldo

* 25 uA forced into the output from 14 us
* The divider alone takes about 15 uA, so the pass would have to carry less than its
* clamp-level current. The amplifier drives VG up against the clamp, and the output sink
* takes what is left, holding VOUT 0.7 to 2% high.
ipush 0 vout pwl(0 0 4u 0 14u 25u)

* 0.2 uA into VG at 50 us, removed at 55 us
* The output sink rings near 0.5 MHz for tens of microseconds after the push at ss_cold
* with the extracted core, so the steps wait until it has died away.
istep 0 xdut.vg pwl(0 0 50u 0 50.001u 0.2u 55u 0.2u 55.001u 0)

.control
set num_threads=1
save v(vout) v(xdut.vg) @m.xdut.xtop.xen.xclampsink.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @istep[current]
tran 1n 60.5u 0 10n
let iclamp = @m.xdut.xtop.xen.xclampsink.msky130_fd_pr__nfet_g5v0d10v5[id]
let istep = @istep[current]
write clamp_stability.raw v(vout) v(xdut.vg) iclamp istep
.endc
.end
