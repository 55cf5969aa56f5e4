core_offset: tap-referred offset of the core alone, Y1 swept about REF with Z held at the pass gate levels
.include ../cells/bias.spice
.include ../cells/ddcc.spice
.include ../cells/ddcc_core.spice

* Gate levels of the pass device with the divider alone and at 10 mA, from the loop
* bench's operating point on the extracted core. The corners differ in vdd (ss_cold
* 2.1 V, tt 3.0 V, ff_hot 3.3 V), so vdd picks the corner.
.param vg_none = {vdd < 2.55 ? 1.157 : (vdd < 3.15 ? 2.290 : 2.782)}
.param vg_full = {vdd < 2.55 ? 0.588 : (vdd < 3.15 ? 1.711 : 2.164)}

* supply and reference
vin vin 0 {vdd}
venb enb 0 0
vrefs refs 0 {vref}
rrefs refs ref 2k
crefs ref 0 1p

* Y1 rides on the reference source, so the sweep is the tap error itself.
* A slow ramp stands in for a DC sweep, which falls back to gmin stepping at every
* point here and takes minutes. At 0.2 mV/us its lag is about 0.013 mV
* (doubling the rate from 0.1 mV/us moved each null by 0.0065 mV).
* Up with Z at the no-load level, then down with Z at the full-load level.
vdelta fbs refs pwl(0 -0.025 20u -0.025 270u 0.025 290u 0.025 540u -0.025)
rfbs fbs fb 2k
cfbs fb 0 1p
vz z 0 pwl(0 {vg_none} 272u {vg_none} 282u {vg_full})

* XC, SINK and IBLIM loaded as in the regulator
vout vout 0 1.8
xcc xc vout sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
xsinkload sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
viblim iblim 0 1

xdut vin 0 fb ref x xc z enb iblim rdy sink ddcc_core

.control
set num_threads=1
save fb ref z i(vz)
tran 0.5u 540u 0 1u

let error = v(fb) - v(ref)
let iz = i(vz)

* A dead core leaves the Z current flat, and its noise could still cross zero.
* The slope must be at least a fifth of 2/RGM (2/18 kOhm) on each ramp.
let iz_none_start = 0
let iz_none_end = 0
let iz_full_start = 0
let iz_full_end = 0
meas tran iz_none_start find iz at=20u
meas tran iz_none_end find iz at=270u
meas tran iz_full_start find iz at=290u
meas tran iz_full_end find iz at=540u
let slope_none = abs(iz_none_end - iz_none_start) / 0.05
let slope_full = abs(iz_full_end - iz_full_start) / 0.05
if slope_none < 2.2e-5
  echo "error: Z current does not follow the tap error with Z at the no-load level (slope $&slope_none A/V)"
  quit
end
if slope_full < 2.2e-5
  echo "error: Z current does not follow the tap error with Z at the full-load level (slope $&slope_full A/V)"
  quit
end

* the gate levels that the corner picked
meas tran z_none_v find v(z) at=150u
meas tran z_full_v find v(z) at=400u

* a failed measure keeps the 1 V that it starts from, far outside the sweep
let null_none = 1
let null_full = 1
meas tran null_none find error when iz=0 from=20u to=270u
meas tran null_full find error when iz=0 from=290u to=540u
if abs(null_none) > 0.03
  echo "error: the Z current never crosses zero with Z at the no-load level"
  quit
end
if abs(null_full) > 0.03
  echo "error: the Z current never crosses zero with Z at the full-load level"
  quit
end

let offset_none_mv = 1000*abs(null_none)
let offset_full_mv = 1000*abs(null_full)
let offset_mv = max(offset_none_mv, offset_full_mv)
echo "offset_mv = $&offset_mv"
echo "offset_none_mv = $&offset_none_mv"
echo "offset_full_mv = $&offset_full_mv"
.endc
.end
