headroom: core alone, supply swept down from 3.3 V
.include ../cells/bias.spice
.include ../cells/ddcc.spice
.include ../cells/ddcc_core.spice

* supply and reference
vin vin 0 3.3
venb enb 0 0
vrefs refs 0 {vref}
rrefs refs ref 2k
crefs ref 0 1p

* Z held at 1.5 V, FB servoed until the Z current is zero
* The servo gain of 1 mV per pA leaves a Z current well below what the offset readout needs.
vz z 0 1.5
hservo fbs refs vz -1e9
rfbs fbs fb 2k
cfbs fb 0 1p
vout vout 0 1.8
ccomp vout xc 10p
viblim iblim 0 1

xdut vin 0 fb ref x xc z enb iblim ddcc_core

.control
set num_threads=1
save vin fb ref i(vz)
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
dc vin 3.3 1.5 -0.02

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
    if $branch[k] < 0.9*$branch[0]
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
