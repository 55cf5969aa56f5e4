shale-rail quiescent current, no load
.include ../cells/ldo.spice
.include fixture.spice

* supply steps
* VIN starts at the corner's own supply, then steps to 2.1, 3.0 and 3.3 V with 1 us ramps,
* and each level is read over 5 us after 9 us of settling. A run takes about 25 s with the
* extracted core, against 13 s for the single level before.
vin vin 0 pwl(0 {vdd} 30u {vdd} 31u 2.1 45u 2.1 46u 3.0 60u 3.0 61u 3.3 75u 3.3)
ven en_drive 0 pwl(0 0 1u 0 1.001u 1.8)
ren en_drive en 1k
xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save i(vin) v(vin) v(vout)
tran 5n 75u 0 20n
if time[length(time) - 1] < 74.999e-6
  echo "error: the supply steps stopped short"
  quit
end

meas tran iin avg i(vin) from=20u to=30u
meas tran vout_end avg v(vout) from=20u to=30u
meas tran iin_2v1 avg i(vin) from=40u to=45u
meas tran iin_3v0 avg i(vin) from=55u to=60u
meas tran iin_3v3 avg i(vin) from=70u to=75u
meas tran vin_2v1 avg v(vin) from=40u to=45u
meas tran vin_3v0 avg v(vin) from=55u to=60u
meas tran vin_3v3 avg v(vin) from=70u to=75u

* A supply that missed its level leaves the figures unjudged.
if abs(vin_2v1 - 2.1) > 1e-6 or abs(vin_3v0 - 3.0) > 1e-6 or abs(vin_3v3 - 3.3) > 1e-6
  echo "error: the supply steps did not reach their levels"
  quit
end

let iq = -iin * 1e6
let iq_2v1 = -iin_2v1 * 1e6
let iq_3v0 = -iin_3v0 * 1e6
let iq_3v3 = -iin_3v3 * 1e6
echo "iq_ua = $&iq"
echo "vout_v = $&vout_end"
echo "iq_2v1_ua = $&iq_2v1"
echo "iq_3v0_ua = $&iq_3v0"
echo "iq_3v3_ua = $&iq_3v3"
.endc
.end
