* sizing test cells: a split pair, a tail with m, a kit-free instance and a second cell

.subckt pair IN OUT TAIL BIAS VIN GND
xin1 OUT IN TAIL GND sky130_fd_pr__nfet_05v0_nvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 um2
xin2 OUT IN TAIL GND sky130_fd_pr__nfet_05v0_nvt
+ w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail TAIL BIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* xghost OUT IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xshort OUT IN TAIL GND sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload OUT VIN load
.ends pair

.subckt load A VIN
xsource A A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ not w=99
.ends load
