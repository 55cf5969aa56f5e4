* extracted-netlist excerpt for the wiring capacitance test
X1 a b GND sky130_fd_pr__res_high_po_0p35 l=10
Cw1 a GND 1.5e-15
Cw2 a b 2f
Cw3 b GND 0.5fF
C4 a GND 9e-15
