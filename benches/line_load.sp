shale-rail output accuracy over load, line and load regulation
.include ../cells/ldo.spice
.include fixture.spice

vin vin 0 {vdd}
ven en 0 1.8
viset iset 0 0
xload vout iset softload
xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

.control
set num_threads=1
save v(vout)

* load 0 to 10 mA at vdd
dc viset 0 10.5 0.5
meas dc vmax max v(vout) from=0 to=10
meas dc vmin min v(vout) from=0 to=10
meas dc v_no_load find v(vout) at=0
meas dc v_full_load find v(vout) at=10
let load_reg = 1e3 * (v_no_load - v_full_load) / 10
echo "load_reg_mv_per_ma = $&load_reg"
* kept as a variable, because the next sweep makes a new current plot
let error_load = 100 * max(abs(vmax - 1.8), abs(vmin - 1.8)) / 1.8
set error_load = "$&error_load"

* supply 2.1 to 3.3 V at 1 mA
alter viset dc = 1
dc vin 2.1 3.4 0.3
meas dc v_low_line find v(vout) at=2.1
meas dc v_high_line find v(vout) at=3.3
meas dc vmax_line max v(vout) from=2.1 to=3.3
meas dc vmin_line min v(vout) from=2.1 to=3.3
let line_reg = 1e3 * (v_high_line - v_low_line) / 1.2
echo "line_reg_mv_per_v = $&line_reg"

* error magnitude, the largest over both sweeps
let error_line = 100 * max(abs(vmax_line - 1.8), abs(vmin_line - 1.8)) / 1.8
let error_pct = max($error_load, error_line)
echo "vout_error_pct = $&error_pct"
.endc
.end
