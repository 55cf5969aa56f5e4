bias_start: beta-multiplier start-up after enable edges and supply ramps
.include ../cells/bias.spice
.include ../cells/ddcc.spice
.include ../cells/ddcc_core.spice

* The core's own parts, wired as in ddcc_core. The probes read device currents by name,
* which the extracted core renumbers, so this bench keeps the schematic.
.subckt core_parts VIN GND FB REF X XC Z ENB IBLIM RDY SINK
xbias VIN GND ENB ENA PB PC NB NL NC PF IBLIM RDY RDN bias
xamp VIN GND FB REF X X XC Z ENA ENB PB PC NB NL NC PF SINK RDN ddcc
.ends core_parts

* Three copies of the core run side by side in one transient.
* xedge: VIN at {vdd}, ENB falls at 2 us, rises at 30 us and falls again at 40 us
* xfast: ENB low, VIN ramps 0 to {vdd} from 1 us to 2 us
* xslow: ENB low, VIN ramps 0 to {vdd} from 1 us to 101 us
.subckt loaded_core VIN ENB
vrefs refs 0 {vref}
rrefs refs ref 2k
crefs ref 0 1p
rfbs refs fb 2k
cfbs fb 0 1p
vzbias zbias 0 1.5
rzbias zbias z 1k
cgate z 0 2.5p
vout vout 0 1.8
ccomp vout xc 10p
viblim iblim 0 1
xsinkload sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
crdy rdy 0 10f
xcore VIN 0 fb ref x xc z ENB iblim rdy sink core_parts
.ends loaded_core

vin_edge vin_edge 0 {vdd}
venb_edge enb_edge 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0)
xedge vin_edge enb_edge loaded_core

vin_fast vin_fast 0 pwl(0 0 1u 0 2u {vdd})
venb_fast enb_fast 0 0
xfast vin_fast enb_fast loaded_core

vin_slow vin_slow 0 pwl(0 0 1u 0 101u {vdd})
venb_slow enb_slow 0 0
xslow vin_slow enb_slow loaded_core

.control
set num_threads=1
save @m.xedge.xcore.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xfast.xcore.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xslow.xcore.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ vin_edge vin_fast vin_slow xedge.rdy xfast.rdy xslow.rdy
tran 10n 115u 0 20n

let i_edge = @m.xedge.xcore.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let i_fast = @m.xfast.xcore.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let i_slow = @m.xslow.xcore.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]

* final values, each taken just before that case ends
let final_edge1 = -1
let final_edge2 = -1
let final_fast = -1
let final_slow = -1
meas tran final_edge1 avg i_edge from=28u to=29u
meas tran final_edge2 avg i_edge from=113u to=114u
meas tran final_fast avg i_fast from=113u to=114u
meas tran final_slow avg i_slow from=113u to=114u
if final_edge1 < 1e-8
  echo "error: bias did not start after the first enable edge"
  quit
end
if final_edge2 < 1e-8
  echo "error: bias did not start after the second enable edge"
  quit
end
if final_fast < 1e-8
  echo "error: bias did not start on the 1 us ramp"
  quit
end
if final_slow < 1e-8
  echo "error: bias did not start on the 100 us ramp"
  quit
end

* ready asserted at the end of each case
let rdy_final_edge1 = -1
let rdy_final_edge2 = -1
let rdy_final_fast = -1
let rdy_final_slow = -1
meas tran rdy_final_edge1 find v(xedge.rdy) at=29u
meas tran rdy_final_edge2 find v(xedge.rdy) at=114u
meas tran rdy_final_fast find v(xfast.rdy) at=114u
meas tran rdy_final_slow find v(xslow.rdy) at=114u
let vin_final = -1
meas tran vin_final find v(vin_edge) at=114u
let rdy_low = 0.9*vin_final
if rdy_final_edge1 < rdy_low
  echo "error: ready not asserted after the first enable edge"
  quit
end
if rdy_final_edge2 < rdy_low
  echo "error: ready not asserted after the second enable edge"
  quit
end
if rdy_final_fast < rdy_low
  echo "error: ready not asserted on the 1 us ramp"
  quit
end
if rdy_final_slow < rdy_low
  echo "error: ready not asserted on the 100 us ramp"
  quit
end

* Times count from the enable edge, or from the start of a supply ramp (1 us), so a bias
* that starts while VIN is still rising reads the time it took.
* The last upward crossing of 90% is used, so a dip after a first crossing counts.
let threshold_edge1 = 0.9*final_edge1
let threshold_edge2 = 0.9*final_edge2
let threshold_fast = 0.9*final_fast
let threshold_slow = 0.9*final_slow
let t_edge1 = -1
let t_edge2 = -1
let t_fast = -1
let t_slow = -1
meas tran t_edge1 when i_edge=$&threshold_edge1 rise=last from=2u to=29u
meas tran t_edge2 when i_edge=$&threshold_edge2 rise=last from=40u to=114u
meas tran t_fast when i_fast=$&threshold_fast rise=last from=0 to=114u
meas tran t_slow when i_slow=$&threshold_slow rise=last from=0 to=114u
if t_edge1 < 0
  echo "error: no 90% crossing after the first enable edge"
  quit
end
if t_edge2 < 0
  echo "error: no 90% crossing after the second enable edge"
  quit
end
if t_fast < 0
  echo "error: no 90% crossing on the 1 us ramp"
  quit
end
if t_slow < 0
  echo "error: no 90% crossing on the 100 us ramp"
  quit
end

* RDY is taken as risen where it last crosses half of its own supply
let rdy_edge = v(xedge.rdy) - 0.5*v(vin_edge)
let rdy_fast = v(xfast.rdy) - 0.5*v(vin_fast)
let rdy_slow = v(xslow.rdy) - 0.5*v(vin_slow)
let tr_edge1 = -1
let tr_edge2 = -1
let tr_fast = -1
let tr_slow = -1
meas tran tr_edge1 when rdy_edge=0 rise=last from=2u to=29u
meas tran tr_edge2 when rdy_edge=0 rise=last from=40u to=114u
meas tran tr_fast when rdy_fast=0 rise=last from=0 to=114u
meas tran tr_slow when rdy_slow=0 rise=last from=0 to=114u
if tr_edge1 < 0
  echo "error: ready did not rise after the first enable edge"
  quit
end
if tr_edge2 < 0
  echo "error: ready did not rise after the second enable edge"
  quit
end
if tr_fast < 0
  echo "error: ready did not rise on the 1 us ramp"
  quit
end
if tr_slow < 0
  echo "error: ready did not rise on the 100 us ramp"
  quit
end

let start_edge1 = t_edge1 - 2u
let start_edge2 = t_edge2 - 40u
let start_fast = t_fast - 1u
let start_slow = t_slow - 1u

* On the 100 us ramp the bias waits for VIN, so its time is the ramp's and stays out of
* the worst case. It must arrive before VIN reaches 2.1 V, the bottom of the supply range.
let ramp_100us_vin_v = vin_final * start_slow / 100u
if ramp_100us_vin_v > 2.1
  echo "error: on the 100 us ramp the bias reaches 90% only at VIN = $&ramp_100us_vin_v V"
  quit
end

* max() is the two-argument function here, not the vector maximum
let valid = 0
let worst = max(max(start_edge1, start_edge2), start_fast)
let start_us = worst*1e6
let edge_us = start_edge1*1e6
let reenable_us = start_edge2*1e6
let ramp_1us_us = start_fast*1e6
let ramp_100us_us = start_slow*1e6
let bias_ua = final_edge1*1e6
let ready_edge1 = tr_edge1 - 2u
let ready_edge2 = tr_edge2 - 40u
let ready_fast = tr_fast - 1u
let ready_slow = tr_slow - 1u
let ready_worst = max(max(ready_edge1, ready_edge2), ready_fast)
let ready_us = ready_worst*1e6
let ready_edge_us = ready_edge1*1e6
let ready_reenable_us = ready_edge2*1e6
let ready_ramp_1us_us = ready_fast*1e6
let ready_ramp_100us_us = ready_slow*1e6
let valid = (start_us gt 0) * (start_slow gt 0) * (bias_ua gt 0) * (ready_us gt 0)
if valid > 0
  echo "start_us = $&start_us"
  echo "edge_us = $&edge_us"
  echo "reenable_us = $&reenable_us"
  echo "ramp_1us_us = $&ramp_1us_us"
  echo "ramp_100us_us = $&ramp_100us_us"
  echo "ramp_100us_vin_v = $&ramp_100us_vin_v"
  echo "bias_ua = $&bias_ua"
  echo "ready_us = $&ready_us"
  echo "ready_edge_us = $&ready_edge_us"
  echo "ready_reenable_us = $&ready_reenable_us"
  echo "ready_ramp_1us_us = $&ready_ramp_1us_us"
  echo "ready_ramp_100us_us = $&ready_ramp_100us_us"
else
  echo "error: start-up figures not computed"
end
.endc
.end
