* shale-rail top level
.include ddcc_core.spice
.include pass_array.spice
.include divider.spice
.include enable.spice

* The regulator with its two loop nodes split in two, so that the loop bench can put
* its probes in them: ZOUT (the DDCC's Z output) drives VG (pass gate, enable, Cd),
* and FBOUT (the divider tap) drives FBIN (the DDCC's Y1). ldo below joins them.
.subckt ldo_open VIN VOUT GND REF EN ZOUT VG FBOUT FBIN
xcore VIN GND FBIN REF X XC ZOUT ENB IBLIM RDY SINK ddcc_core
xpass VIN VG VOUT REPL pass_array
xdiv VOUT FBOUT GND divider
xen VIN GND EN ENB VG REPL VOUT IBLIM RDY SINK enable

* current-buffer compensation, bottom plate on VOUT
xcc XC VOUT sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5 $ 15 pF

* direct path keeps the local loop first order at its crossing
xcd VG VOUT sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9 $ 1.8 pF

* estimated wiring
cwire_vg VG GND 0.3p
cwire_vout VOUT GND 0.5p
.ends ldo_open

.subckt ldo VIN VOUT GND REF EN
xtop VIN VOUT GND REF EN VG VG FB FB ldo_open
.ends ldo
