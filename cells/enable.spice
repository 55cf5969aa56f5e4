* shale-rail enable, VG pull-up, replica-sensed inrush limit and VG clamp

.subckt enable VIN GND EN ENB VG REPL VOUT IBLIM RDY SINK

* EN input stage
* three long devices in series keep the pull-up near 0.5 uA at ff_hot
xenpull1 en_stage GND pull1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenpull2 pull1 GND pull2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenpull3 pull2 GND VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenin en_stage EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffers
xinv1p en_on en_stage VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1n en_on en_stage GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sized for the core's power-down gates
xinv2p ENB en_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv2n ENB en_on GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VG release, enabled and core ready
xrelp1 release_n en_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelp2 release_n RDY VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln1 release_n en_on release_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreln2 release_mid RDY GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelip release release_n VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelin release release_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VG pull-up switch, on until release
* Until the core is ready its Z copies are unbalanced, so VG is held at VIN.
xvgoff VG release VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* limit bias, 1.2 uA a unit from IBLIM
* Long units, because the copies see up to 3 V more Vsd than the diode at VOUT = 0.
xbias1 IBLIM IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias2 IBLIM IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias3 IBLIM IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias4 IBLIM IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkref sink_gate IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit
xshift level_gate IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit
xtrip1 limit IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three quarter units
xtrip2 limit IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip3 limit IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampsrc clamp_bias IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit

* replica return to VOUT
* The sink copies 45 times the 0.6 uA reference and stays in triode below that, so REPL
* sits within tens of mV of VOUT at 10 mA. Above it the excess flows in xsense.
xsinkdiode sink_gate sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of a sink
xsink0 REPL sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink1 REPL sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink2 REPL sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink3 REPL sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink4 REPL sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink5 REPL sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink6 REPL sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink7 REPL sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink8 REPL sink_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 kOhm keeps the limit loop damped (20 kOhm rang)
xsense REPL VOUT GND sky130_fd_pr__res_high_po w=0.69 l=19

* trip detector, REPL against VOUT
xshiftdiode level_gate level_gate REPL GND sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtripin trip_drain level_gate VOUT GND sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A native switch opens this path when disabled, because xtripin conducts at zero Vgs.
* A PMOS here would not turn on with the limit node near 1 V at ss_cold.
xtripsw limit en_on trip_drain GND sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* excess current onto VG, gain 12
xpulldiode limit limit VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpullup VG limit VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=54.96 ps=54.96

* VG clamp bias and threshold, 0.3 uA
xclampdiode clamp_bias clamp_bias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamplevelsink clamp_level clamp_bias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the bias
xclamptail clamp_tail clamp_bias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full bias
xclampthresh clamp_sense IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the tail

* clamp level, a tenth of the pass array at 0.15 uA
* clamp_level is the VG at which the pass carries about 1.5 uA, read at the diode's drain
* voltage. At ff_hot it sits about 60 mV above the no-load VG.
xclamprep clamp_level clamp_level VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178

* clamp comparator, VG on a gate
* The VG half passes more than the threshold source only once VG rises past clamp_level;
* below that the source holds clamp_sense at VIN and nothing reaches VG.
xclampin clamp_sense VG clamp_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclampref VIN clamp_level clamp_tail GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclampexcess clamp_sense clamp_sense VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* excess onto VG, gain 20
* The excess is at most the 0.15 uA left over from the threshold, so the clamp sinks 3 uA
* at the most. It trims VG and cannot slew it against Z. The sink has its diode's length:
* at 0.5 um its drain at VG raised the gain to about 90 and the clamp loop rang at 6 MHz.
xclampcopy clamp_pull clamp_sense VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampmirror clamp_pull clamp_pull GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampsink VG clamp_pull GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VG pull-down after release while the output is low
* 10 uA from a copy of the clamp bias, only while VOUT is below about 0.8 V. It sets the
* rate at which VG leaves VIN and adds to the pull that ramps an empty output, so the
* start does not wait for Z alone. A charged output never sees it.
xlowsrc vout_low IBLIM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.1 uA, only has to charge a gate
xlowin vout_low VOUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelsink VG clamp_bias release_pull GND sky130_fd_pr__nfet_g5v0d10v5 w=66 l=4 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ 33 clamp units
xrelsw1 release_pull release release_low GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrelsw2 release_low vout_low GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output sink, 200 times the SINK current from VOUT
xoutsinkdiode SINK SINK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutsink VOUT SINK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=40 ad=58 as=58 pd=196 ps=196

* power-down ties
xbiasoff IBLIM en_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimitoff limit en_on VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkoff sink_gate ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshiftoff level_gate ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampbiasoff clamp_bias ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampsenseoff clamp_sense release VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamppulloff clamp_pull release_n GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xlowoff vout_low ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutsinkoff SINK ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends enable
