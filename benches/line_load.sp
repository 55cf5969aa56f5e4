shale-rail output accuracy over load and line, load and line regulation
.include ../cells/ldo.spice
.include fixture.spice

* A DC sweep of the whole regulator needs gmin stepping at nearly every point and leaves
* the ready latch to the solver, so we enable it and read settled windows of one transient.

* load 0, 0.1, 1, 3 and 10 mA at vdd, then 1 mA, each step in 1 us
viset iset 0 pwl(0 0 9u 0 10u 0.1 12.5u 0.1 13.5u 1 16u 1 17u 3 19.5u 3 20.5u 10 23.5u 10
+ 24.5u 1)

* supply vdd, then the other end of the input range at 1 mA
* A line step leaves a tail of about 1.5 us, so the step is single and held for 8 us.
* The start-up tail at ss_cold, 3.3 V, lasts about 5 us.
.param vline = {vdd < 2.7 ? 3.3 : 2.1}
vin vin 0 pwl(0 {vdd} 28u {vdd} 30u {vline})

ven en_drive 0 pulse(0 1.8 0.2u 1n 1n 100u 200u)
ren en_drive en 1k
xload vout iset softload
xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save v(vout) v(vin)
tran 10n 38u 0 50n

* Each level is read over the last 0.4 us before the next step. The error is the largest
* deviation inside the windows, so a slow wander of a few mV (seen at ss_cold, 3.3 V, with
* no load in one mismatch sample) counts in full; a window whose halves differ by more
* than 1 mV is still settling and fails the run.
compose ends values 9u 12.5u 16u 19.5u 23.5u 28u 38u
let levels = vector(7)
let deviations = vector(7)
let k = 0
while k < 7
  let stop = ends[k]
  let middle = stop - 0.2u
  let start = stop - 0.4u
  meas tran half_first_v avg v(vout) from=$&start to=$&middle
  meas tran half_second_v avg v(vout) from=$&middle to=$&stop
  meas tran window_max_v max v(vout) from=$&start to=$&stop
  meas tran window_min_v min v(vout) from=$&start to=$&stop
  if abs(half_second_v - half_first_v) > 1m
    echo "error: the output is still moving in the window ending at $&stop s"
    quit 1
  end
  let levels[k] = (half_first_v + half_second_v) / 2
  let deviations[k] = max(abs(window_max_v - 1.8), abs(window_min_v - 1.8))
  let k = k + 1
end

let load_reg = 1e3 * (levels[0] - levels[4]) / 10
meas tran vin_before find v(vin) at=28u
meas tran vin_after find v(vin) at=38u
let line_reg = 1e3 * (levels[6] - levels[5]) / (vin_after - vin_before)
let error_pct = 100 * vecmax(deviations) / 1.8
let no_load = levels[0]
let full_load = levels[4]
echo "vout_no_load_v = $&no_load"
echo "vout_full_load_v = $&full_load"
echo "load_reg_mv_per_ma = $&load_reg"
echo "line_reg_mv_per_v = $&line_reg"
echo "vout_error_pct = $&error_pct"
.endc
.end
