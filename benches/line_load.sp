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
let error_high = abs(vmax - 1.8)
let error_low = abs(vmin - 1.8)
let error_pct = 100 * max(error_high, error_low) / 1.8
let load_reg = 1e3 * (v_no_load - v_full_load) / 10
echo "vout_error_pct = $&error_pct"
echo "load_reg_mv_per_ma = $&load_reg"

* supply 2.1 to 3.3 V at 1 mA
alter viset dc = 1
dc vin 2.1 3.4 0.3
meas dc v_low_line find v(vout) at=2.1
meas dc v_high_line find v(vout) at=3.3
let line_reg = 1e3 * (v_high_line - v_low_line) / 1.2
echo "line_reg_mv_per_v = $&line_reg"
.endc
.end
