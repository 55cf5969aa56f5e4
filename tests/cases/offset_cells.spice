* cells.spice excerpt for the offset sensitivity test: a pair in a subcircuit used twice
.subckt pair A B T GND
xma da A T GND sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb db B T GND sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rload da db 10k
.ends pair
.subckt core A B BIAS GND
xleft A B tl GND pair
xright B A tr GND pair
xtail tl BIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2
+ l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends core
