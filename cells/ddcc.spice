* DDCC amplifier: native input pairs, folded mirror, class-AB X stage, Z copies

.subckt ddcc VIN GND FB REF X XG XC Z ENA ENB PB PC NB NL NC

* pair A (Y1, Y2) and pair B (Y3, X)
xmy1 F1 FB TA GND sky130_fd_pr__nfet_05v0_nvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 um2 matched
xmy2 F2 REF TA GND sky130_fd_pr__nfet_05v0_nvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmy3 F1 REF TB GND sky130_fd_pr__nfet_05v0_nvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmx F2 XG TB GND sky130_fd_pr__nfet_05v0_nvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmta TA NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA tail, gm for UGF
xmtb TB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sources and cascodes
xmf1a F1 PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units, 3 uA
xmf1b F1 PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf2a F2 PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf2b F2 PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc1 O PC F1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 DT PC F2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* low-side mirror, output O
* Cascoded so that the output device sees the diode's drain voltage. Without it the native's
* output conductance gives about 4 mV of X offset at ff_hot.
xmmdc DT DT D GND sky130_fd_pr__nfet_05v0_nvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmmoc O DT OM GND sky130_fd_pr__nfet_05v0_nvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmmd D D SD GND sky130_fd_pr__nfet_05v0_nvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong inversion
xmmo OM D SO GND sky130_fd_pr__nfet_05v0_nvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswd SD ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswo SO ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* level-shift reference, I_LS = (VIN - Vsg - Vgs) / R_ref
xmpr A A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the push
xrref A RA GND sky130_fd_pr__res_high_po w=0.35 l=1500 $ 1 uA at tt
xswr RA ENA B GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnr B B SB GND sky130_fd_pr__nfet_05v0_nvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the pull
xswb SB ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* level shift O to GN
xmpi O A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrls O RG GND sky130_fd_pr__res_high_po w=0.35 l=1500
xswg RG ENA GN GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmns GN B SG GND sky130_fd_pr__nfet_05v0_nvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsws SG ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb GN O sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ GN follows O fast

* X stage, push and pull with their limiters
xmlp PS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=75 l=5 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 15 uA clamp
xmpu PX O PS VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA, 50 um2
xmpuc X PC PX VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpdc X NC NX GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XC drain
xmpd NX GN NS GND sky130_fd_pr__nfet_05v0_nvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA, 50 um2
xmln NS NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 uA clamp

* Z push copy, k = 2, with the 10 uA XC source
xmlpz PSZ PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=150 l=5 ad=43.5 as=43.5 pd=300.58 ps=300.58
xmpz1 ZP O PSZ VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpz2 ZP O PSZ VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz1 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 11 units, 16 uA at tt
xmsz2 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz3 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz4 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz5 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz6 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz7 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz8 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz9 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz10 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsz11 ZP PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpzc Z PC ZP VIN sky130_fd_pr__pfet_g5v0d10v5 w=70 l=5 ad=20.3 as=20.3 pd=140.58 ps=140.58

* Z pull copy, k = 2, cascode source is XC
xmnz1 XC GN NSZ GND sky130_fd_pr__nfet_05v0_nvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnz2 XC GN NSZ GND sky130_fd_pr__nfet_05v0_nvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlnz NSZ NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmsx1 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 11 units, as ZP
xmsx2 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsx3 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsx4 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsx5 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsx6 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsx7 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsx8 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsx9 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsx10 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsx11 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
* XC movement must not drag the cascode gate, or the Cc path loses its gain
xcnc NC GND sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
xmnzc Z NC XC GND sky130_fd_pr__nfet_g5v0d10v5 w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58

* XC sink reference, one source unit copied down
* The sink takes its gate from a copy of one source unit, so source and sink share a ratio
* and differ by mismatch only. Both cascodes keep the unit drains at the ZP and XC levels.
xmsr CR PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsrc GR PC CR VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnrc GR NC DR GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnru DR GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* gm resistor and wiring
xrgm X REF GND sky130_fd_pr__res_high_po w=1.41 l=77 $ 18 kOhm
cwire_x X GND 20f $ estimated wiring
cwire_fb FB GND 20f $ estimated wiring

* power-down clamps
xpdo O ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpda A ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpddt DT ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdd D ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb B ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdgr GR ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdgn GN ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ddcc
