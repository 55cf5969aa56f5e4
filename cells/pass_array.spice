* shale-rail pass device and its 1/1000 replica

.subckt pass_array VIN VG VOUT REPL

* pass array, 1000 fingers of 1.2 um
* 12.5 mA at 250 mV, VG 0.45 V, ss_cold; smaller gate for the Cc path
xpass0 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178
xpass1 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178
xpass2 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178
xpass3 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178
xpass4 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178
xpass5 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178
xpass6 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178
xpass7 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178
xpass8 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178
xpass9 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=100 ad=34.8 as=34.8 pd=178 ps=178

* replica, one finger of the same width
xreplica REPL VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends pass_array
