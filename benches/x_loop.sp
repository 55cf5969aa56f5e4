x_loop: DDCC follower loop broken at the gate of the pair-B X device
.include ../cells/bias.spice
.include ../cells/ddcc.spice
.include ../cells/pass_array.spice

* supply, reference and tap sources
vin vin 0 {vdd}
venb enb 0 {vdd * (1 - powered)}
vrefs refs 0 {vref}
rrefs refs ref 2k
crefs ref 0 1p
vfbs fbs 0 {vref}
rfbs fbs fb 2k
cfbs fb 0 1p

* Z held through a DC-only path
* Z is first swept with the core powered down until the pass array below carries the
* 10 mA load and the divider into 1.8 V, then held there, so Z and XC see the pass gate in
* the state it has at full load, where its capacitance is largest. The circuit is reset
* before its own operating point so that it does not start from the powered-down state.
.param powered=0 zhold=1.5
vzbias zbias 0 {zhold}
lzbias zbias z 1e9

* Z and XC loads of the top level: pass gate, Cd, Cc and the estimated VG wiring
vout vout 0 1.8
xpass vin z vout vout pass_array
xcd z vout sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcc xc vout sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
cwire_z z 0 0.3p

* SINK into a copy of the enable block's mirror diode, RDY on a small load
xsinkload sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
crdy rdy 0 10f
viblim iblim 0 1

* core, wired as in ddcc_core with the X gate taken out
xbias vin 0 enb ena pb pc nb nl nc pf iblim rdy rdn bias
xamp vin 0 fb ref x xg xc z ena enb pb pc nb nl nc pf sink rdn ddcc

* loop break: DC closes through the inductor, AC enters through the capacitor
lbreak x xg 1e9
cbreak xg inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save x xg ref z rdy vin i(vout)
dc vzbias 0 3.3 0.005
let vg_load = -1
meas dc vg_load when i(vout)=10.015m cross=1
if vg_load < 0
  echo "error: no pass gate level for 10 mA"
  quit
end
echo "vg_hold_v = $&vg_load"
set zlevel = "$&vg_load"
alterparam zhold = $zlevel
alterparam powered = 1
reset

op
let x_error = abs(v(x) - v(ref))
if x_error > 0.01
  echo "error: X is not at REF at the operating point"
  quit
end
let hold_error = abs(v(z) - $zlevel)
if hold_error > 0.001
  echo "error: Z is not at the pass gate level for 10 mA"
  quit
end
let rdy_level = v(rdy) / v(vin)
if rdy_level < 0.9
  echo "error: the bias is not ready at the operating point"
  quit
end

ac dec 40 1 1e9
let loop_gain = -v(x)/v(xg)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let dc_gain_db = gain_db[0]
if dc_gain_db < 0
  echo "error: loop gain below 0 dB at the lowest frequency"
  quit
end

* A regenerative loop starts near 180 degrees. The sweep starts below every pole, where
* this loop reads within 0.01 degree of 0.
let phase_low = phase_deg[0]
if abs(phase_low) > 45
  echo "error: loop gain is not positive and real at the lowest frequency ($&phase_low degrees)"
  quit
end

let fc = -1
meas ac fc when gain_db=0 fall=1
if fc < 0
  echo "error: no unity-gain crossing"
  quit
end
let phase_at_fc = -1000
meas ac phase_at_fc find phase_deg at=$&fc
if phase_at_fc < -900
  echo "error: phase at the crossing not found"
  quit
end

* The margin below reads the phase as a lag from 0 to 360 degrees. A gain peak that turns
* the phase upward (a second loop around X, such as REF into Y3 and the Y2 soft-start)
* leaves the phase outside that range, and then no margin is printed.
if phase_at_fc > 0
  echo "error: loop phase at the crossing is a lead, so the margin does not apply"
  quit
end
if phase_at_fc < -360
  echo "error: loop phase at the crossing is beyond one turn"
  quit
end

let pm = 180 + phase_at_fc
let ugf = fc/1e6
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
