headroom: core alone, supply swept down from 3.3 V
.include ../cells/bias.spice
.include ../cells/ddcc.spice
.include ../cells/ddcc_core.spice

* The core's own parts, wired as in ddcc_core. The probes read device currents by name,
* which the extracted core renumbers, so this bench keeps the schematic.
.subckt core_parts VIN GND FB REF X XC Z ENB IBLIM RDY SINK
xbias VIN GND ENB ENA PB PC NB NL NC PF IBLIM RDY RDN bias
xamp VIN GND FB REF X X XC Z ENA ENB PB PC NB NL NC PF SINK RDN ddcc
.ends core_parts
.include ../cells/pass_array.spice

* supply, enable and reference
* The core is enabled at 5 us from its powered-down state, held at 3.3 V until 200 us,
* then VIN falls 20 mV every 200 us down to 1.5 V.
vin vin 0 pwl(0 3.3 200u 3.3 18.2m 1.5)
venb enb 0 pwl(0 3.3 5u 3.3 5.01u 0)
vrefs refs 0 {vref}
rrefs refs ref 2k
crefs ref 0 1p

* VG for 10 mA at this corner
* The gate of a pass array on the corner's supply, its drain held at 1.8 V, is swept with
* the core powered down until the array carries the 10 mA load and the divider.
vindc vindc 0 {vdd}
vgdc vgdc 0 {vdd}
voutdc outdc 0 1.8
xpassdc vindc vgdc outdc outdc pass_array

* Z held below VIN, FB servoed until the Z current is zero
* Z is held as far below VIN as the full-load gate level is below the corner's supply,
* through the whole ramp, so the Z pull side must reach that gate level at every supply.
* A DC sweep cannot be used here. The bias has only a capacitive start-up kick and its
* ready integrators are fed by current sources alone, so at DC the off state and the
* running state both solve, and Newton falls through gmin and source stepping. The
* transient builds the bias from the enable edge as the circuit does.
* The servo keeps the static law of a 1 GOhm transresistance, 1 mV of FB per pA of Z
* current, and 100 pF across it sets its bandwidth. With the 2/R_GM of the Z copies its loop
* crosses unity near 200 kHz. The ramp is 100 V/s and a readout is taken every 200 us, so
* the servo settles many times between readouts, and the 100 pF adds only 0.1 nA of Z
* current per V/s of FB slope. Doubling the ramp time leaves every figure unchanged.
.param zdepth=1.5
vz vin z {zdepth}
fservo 0 servo vz 1
cservo servo 0 100p
rservo servo 0 1g

* Gear integration, because the trapezoidal rule rings the servo current from step to
* step at 20 us steps by far more than the 1 nA the readout allows.
.option method=gear
.ic v(servo)=0
eservo fbs refs servo 0 1
rfbs fbs fb 2k
cfbs fb 0 1p
vout vout 0 1.8
ccomp vout xc 10p
viblim iblim 0 1

* SINK into a copy of the enable block's mirror diode, RDY on a small load
xsinkload sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
crdy rdy 0 10f

xdut vin 0 fb ref x xc z enb iblim rdy sink core_parts

.control
set num_threads=1
save vindc i(voutdc)
dc vgdc 0 3.3 0.005
let vg_load = -1
meas dc vg_load when i(voutdc)=10.015m cross=1
if vg_load < 0
  echo "error: no pass gate level for 10 mA"
  quit
end
let vg_depth = v(vindc)[0] - vg_load
echo "vg_hold_v = $&vg_load"
set depth = "$&vg_depth"
alterparam zdepth = $depth
reset

* reset drops the save list, so it is given again
save vin fb ref z i(vz)
+ @m.xdut.xamp.xmta.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmtb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmf1a.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmf2a.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmc1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmc2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmpd.msky130_fd_pr__nfet_05v0_nvt[id]
+ @m.xdut.xamp.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmpz1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmnz1.msky130_fd_pr__nfet_05v0_nvt[id]
+ @m.xdut.xamp.xmsz1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xamp.xmsx1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 200u 18.2m 200u 20u
if time[length(time) - 1] < 18.199e-3
  echo "error: the supply ramp stopped short"
  quit
end

* one sample at each 20 mV step, the first at 3.3 V
linearize

let vsupply = v(vin)
let offset = v(fb) - v(ref)
let iz = i(vz)
let tail_a = @m.xdut.xamp.xmta.msky130_fd_pr__nfet_g5v0d10v5[id]
let tail_b = @m.xdut.xamp.xmtb.msky130_fd_pr__nfet_g5v0d10v5[id]
let fold_1 = @m.xdut.xamp.xmf1a.msky130_fd_pr__pfet_g5v0d10v5[id]
let fold_2 = @m.xdut.xamp.xmf2a.msky130_fd_pr__pfet_g5v0d10v5[id]
let casc_1 = @m.xdut.xamp.xmc1.msky130_fd_pr__pfet_g5v0d10v5[id]
let casc_2 = @m.xdut.xamp.xmc2.msky130_fd_pr__pfet_g5v0d10v5[id]
let push = @m.xdut.xamp.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id]
let pull = @m.xdut.xamp.xmpd.msky130_fd_pr__nfet_05v0_nvt[id]
let level_shift = @m.xdut.xamp.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id]
let push_copy = @m.xdut.xamp.xmpz1.msky130_fd_pr__pfet_g5v0d10v5[id]
let pull_copy = @m.xdut.xamp.xmnz1.msky130_fd_pr__nfet_05v0_nvt[id]
let xc_source = @m.xdut.xamp.xmsz1.msky130_fd_pr__pfet_g5v0d10v5[id]
let xc_sink = @m.xdut.xamp.xmsx1.msky130_fd_pr__nfet_g5v0d10v5[id]
let bias_core = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]

* The X-stage current follows I_LS, which scales with VIN - Vsg - Vgs by design,
* so the X stage is watched through its translinear ratio and the Z copies through their copy ratio.
let push_ratio = push/level_shift
let pull_ratio = pull/level_shift
let push_copy_ratio = push_copy/push
let pull_copy_ratio = pull_copy/pull

if abs(iz[0]) > 1e-9
  echo "error: servo did not null the Z current at 3.3 V"
  quit
end
let depth_error = abs(v(vin)[0] - v(z)[0] - $depth)
if depth_error > 1e-6
  echo "error: Z is not at the gate level of full load"
  quit
end
if bias_core[0] < 1e-7
  echo "error: bias is off at 3.3 V"
  quit
end

let n = length(vsupply)
let k = 1
let last_good = 0
let done = 0
while k < n
  let ok = 1
  if abs(offset[k] - offset[0]) > 1e-3
    let ok = 0
  end
  if abs(iz[k]) > 1e-9
    let ok = 0
  end
  foreach branch tail_a tail_b fold_1 fold_2 casc_1 casc_2 push_ratio pull_ratio push_copy_ratio pull_copy_ratio xc_source xc_sink bias_core
    let current = $branch
    if current[k] < 0.9*current[0]
      let ok = 0
    end
  end
  if ok = 0
    let k = n
  else
    let last_good = k
    let k = k + 1
  end
end

* A failed let leaves valid at 0, so nothing is printed for a broken run.
let valid = 0
let vmin = vsupply[last_good]
let margin = 2100 - 1000*vmin
let offset_mv = 1000*offset[0]
let iq_drop = push[last_good]/push[0]
let valid = (length(vsupply) gt 10) * (last_good gt 0)
if valid > 0
  echo "margin_mv = $&margin"
  echo "vmin_v = $&vmin"
  echo "offset_3v3_mv = $&offset_mv"
  echo "iq_at_vmin_ratio = $&iq_drop"
else
  echo "error: headroom figures not computed"
end
.endc
.end
