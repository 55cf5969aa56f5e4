* shale-rail testbench fixture

* bandgap stand-in behind its output impedance
.subckt refsource REF
vbg bg 0 {vref}
rbg bg REF 2k
cbg REF 0 1p
.ends

* on-chip load capacitor, 100 pF
.subckt loadcap VOUT
xcl VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5
.ends

* load current set by V(ISET) in mA; it fades out below 0.2 V so an
* output that is off is not pulled below ground
.subckt softload VOUT ISET
bload VOUT 0 i = 1m * v(ISET) * min(max(v(VOUT) / 0.2, 0), 1)
.ends
