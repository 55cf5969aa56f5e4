x_loop: DDCC follower loop broken at the gate of the pair-B X device
.include ../cells/bias.spice
.include ../cells/ddcc.spice

* supply, reference and tap sources
vin vin 0 {vdd}
venb enb 0 0
vrefs refs 0 {vref}
rrefs refs ref 2k
crefs ref 0 1p
vfbs fbs 0 {vref}
rfbs fbs fb 2k
cfbs fb 0 1p

* Z at a mid level through a DC-only path, pass gate and Cc as loads
vzbias zbias 0 1.5
lzbias zbias z 1e9
cgate z 0 2.5p
vout vout 0 1.8
ccomp vout xc 10p
viblim iblim 0 1

* core, wired as in ddcc_core with the X gate taken out
xbias vin 0 enb ena pb pc nb nl nc iblim bias
xamp vin 0 fb ref x xg xc z ena enb pb pc nb nl nc ddcc

* loop break: DC closes through the inductor, AC enters through the capacitor
lbreak x xg 1e9
cbreak xg inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save x xg ref
op
let x_error = abs(v(x) - v(ref))
if x_error > 0.01
  echo "error: X is not at REF at the operating point"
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

let pm = 180 + phase_at_fc
let ugf = fc/1e6
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
