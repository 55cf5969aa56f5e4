core_offset: tap-referred offset of the core alone, Y1 swept about REF with Z held
.include ../cells/bias.spice
.include ../cells/ddcc.spice
.include ../cells/ddcc_core.spice

* supply and reference
vin vin 0 {vdd}
venb enb 0 0
vrefs refs 0 {vref}
rrefs refs ref 2k
crefs ref 0 1p

* Y1 rides on the reference source, so the sweep is the tap error itself.
* A slow ramp stands in for a DC sweep, which falls back to gmin stepping at every
* point here and takes minutes. At 0.1 mV/us its lag is about 0.01 mV.
vdelta fbs refs pwl(0 -0.04 20u -0.04 820u 0.04)
rfbs fbs fb 2k
cfbs fb 0 1p

* Z held at 1.5 V, a first cut of the gate level that the pass device needs
vz z 0 1.5

* XC, SINK and IBLIM loaded as in the regulator
vout vout 0 1.8
xcc xc vout sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
xsinkload sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
viblim iblim 0 1

xdut vin 0 fb ref x xc z enb iblim rdy sink ddcc_core

.control
set num_threads=1
save fb ref i(vz)
tran 0.5u 820u 0 1u

let error = v(fb) - v(ref)
let iz = i(vz)
let n = length(iz)

* A dead core leaves the Z current flat, and its noise could still cross zero.
* The slope must be at least a fifth of 2/RGM (2/18 kOhm).
let slope = abs(iz[n-1] - iz[0]) / (error[n-1] - error[0])
if slope < 2.2e-5
  echo "error: Z current does not follow the tap error (slope $&slope A/V)"
  quit
end

meas tran null_error find error when iz=0 from=20u
let valid = 0
let offset_mv = 1000*abs(null_error)
let valid = length(null_error) gt 0
if valid > 0
  echo "offset_mv = $&offset_mv"
else
  echo "error: the Z current never crosses zero in the sweep"
end
.endc
.end
