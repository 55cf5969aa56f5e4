* shale-rail top level
.include ddcc_core.spice
.include pass_array.spice
.include divider.spice
.include enable.spice

.subckt ldo VIN VOUT GND REF EN
xcore VIN GND FB REF X XC VG ENB IBLIM ddcc_core
xpass VIN VG VOUT REPL pass_array
xdiv VOUT FB GND divider
xen VIN GND EN ENB VG REPL VOUT IBLIM enable

* current-buffer compensation, bottom plate on VOUT
xcc XC VOUT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ 10 pF

* direct path keeps the local loop first order at its crossing
xcd VG VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* estimated wiring
cwire_vg VG GND 0.3p
cwire_vout VOUT GND 0.5p
.ends
