shale-rail inrush limit, output held low after enable
.include ../cells/ldo.spice

.param vhold=0

* supply, enable and reference
vin vin 0 {vdd}
ven en_drive 0 pulse(0 1.8 100n 1n 1n 1 2)
ren en_drive en 1k
vrefsrc ref_drive 0 {vref}
rrefsrc ref_drive ref 2k
cref ref 0 1p

xdut vin vout 0 ref en ldo

* 100 pF on-chip load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5

* overload, output held through 1 Ohm
rhold vout hold 1
vhold hold 0 {vhold}

.control
set num_threads=1
save vhold#branch
let failed = 0
let ilim_min = 1e9
let ilim_max = -1e9
let ring_max = -1e9
let start_max = -1e9

foreach level 0 0.6 1.2 1.7
  alterparam vhold = $level
  reset
  tran 2n 12u 0 5n

  * The limit follows IBLIM, which takes several us to settle after enable, so the
  * settled figures come from the last 2 us. The sentinels stay if a measure fails.
  let imean = -1e9
  let ipeak = -1e9
  let ivalley = -1e9
  let ifirst = -1e9
  meas tran imean avg i(vhold) from=10u to=12u
  meas tran ipeak max i(vhold) from=10u to=12u
  meas tran ivalley min i(vhold) from=10u to=12u
  meas tran ifirst max i(vhold) from=100n to=10u
  if imean < -1e8 or ipeak < -1e8 or ivalley < -1e8 or ifirst < -1e8 or imean <= 0
    echo "inrush: measurement failed with the output held at $level V"
    let failed = 1
  else
    let ring = 100*(ipeak-ivalley)/imean
    let imean_ma = 1e3*imean
    echo "inrush: held at $level V, limited at $&imean_ma mA, ripple $&ring %"
    if imean < ilim_min
      let ilim_min = imean
    end
    if imean > ilim_max
      let ilim_max = imean
    end
    if ring > ring_max
      let ring_max = ring
    end
    if ifirst > start_max
      let start_max = ifirst
    end
  end
end

if failed > 0
  quit 1
end
let ilim_min_ma = 1e3*ilim_min
let ilim_max_ma = 1e3*ilim_max
echo "ilim_min_ma = $&ilim_min_ma"
echo "ilim_max_ma = $&ilim_max_ma"
let istart_peak_ma = 1e3*start_max
echo "ring_pct = $&ring_max"
echo "istart_peak_ma = $&istart_peak_ma"
quit 0
.endc
.end
