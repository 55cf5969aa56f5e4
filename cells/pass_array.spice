* shale-rail pass device and its 1/1000 replica

.subckt pass_array VIN VG VOUT REPL

* pass array, 1000 fingers of 1.5 um
* 15.7 mA at 250 mV, VG 0.45 V, ss_cold
xpass0 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208
xpass1 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208
xpass2 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208
xpass3 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208
xpass4 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208
xpass5 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208
xpass6 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208
xpass7 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208
xpass8 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208
xpass9 VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=100 ad=43.5 as=43.5 pd=208 ps=208

* replica, one finger of the same width
xreplica REPL VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends pass_array
