* DDCC amplifier: native input pairs, folded mirror, class-AB X stage, Z copies

.subckt ddcc VIN GND FB REF X XG XC Z ENA ENB PB PC NB NL NC PF SINK RDN

* pair A (Y1, Y2) and pair B (Y3, X)
xmy1 F1 FB TA GND sky130_fd_pr__nfet_05v0_nvt w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 98 um2 matched
xmy2 F2 Y2S TA GND sky130_fd_pr__nfet_05v0_nvt w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmy3 F1 REF TB GND sky130_fd_pr__nfet_05v0_nvt w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmx F2 XG TB GND sky130_fd_pr__nfet_05v0_nvt w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmta TA NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA tail, gm for UGF
xmtb TB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* soft-start reference on Y2
* X follows FB - Y2 + REF, so the loop regulates FB to Y2S. Until ready Y2S sits halfway
* between FB and REF, and from ready it settles onto REF with 0.3 us. A charged output
* sees no step, and an empty one starts with half the error, so VG leaves VIN at once and
* the last half of the rise follows the soft-start. No DC current flows once settled.
xrss REF Y2S GND sky130_fd_pr__res_high_po w=0.35 l=430 $ 400 kOhm
xcss Y2S REF sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.75 pF to REF, so Y2 and Y3 see the same REF above the soft-start pole
xrtrack Y2S TRK GND sky130_fd_pr__res_high_po w=0.35 l=430 $ as xrss
xtrack TRK RDN FB GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding sources and cascodes
* The folding units have 100 kOhm source resistors, and their gate line PF comes from a
* degenerated diode of the same unit in the bias block. At 1.5 uA the resistors drop 0.15 V
* and cut the units' threshold mismatch at the tap by about three.
xmf1a F1 PF SF1A VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units, 3 uA
xmf1b F1 PF SF1B VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf2a F2 PF SF2A VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf2b F2 PF SF2B VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrf1a VIN SF1A GND sky130_fd_pr__res_high_po w=0.69 l=190
xrf1b VIN SF1B GND sky130_fd_pr__res_high_po w=0.69 l=190
xrf2a VIN SF2A GND sky130_fd_pr__res_high_po w=0.69 l=190
xrf2b VIN SF2B GND sky130_fd_pr__res_high_po w=0.69 l=190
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
xmpr A A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ three quarters of the push's W/L
xrref A RA GND sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1.5 uA at tt, GN slews through R_LS
xswr RA ENA B GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnr B B SB GND sky130_fd_pr__nfet_05v0_nvt w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ three quarters of the pull's W/L
xswb SB ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* level shift O to GN
xmpi O A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrls O RG GND sky130_fd_pr__res_high_po w=0.35 l=1000
xswg RG ENA GN GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmns GN B SG GND sky130_fd_pr__nfet_05v0_nvt w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsws SG ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb GN O sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ GN follows O fast

* X stage, push and pull with their limiters
xmlp PS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15 uA clamp, short to keep PB light
xmpu PX O PS VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA, 50 um2
xmpuc X PC PX VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpdc X NC NX GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XC drain
xmpd NX GN NS GND sky130_fd_pr__nfet_05v0_nvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA, 50 um2
xmln NS NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30 uA clamp, short to keep NL light
* GN clamp
* A native diode from GN to the pull drain holds GN near the edge of the pull device's
* triode region. Without it an empty output ramp winds GN 0.4 V and O 0.8 V past their
* rest, and the X stage catches the output only after they slew back (8% overshoot at
* fast, -40 C). In regulation GN sits 0.1 V or more below NX and the diode is off.
xclgn GN GN NX GND sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the pull still reaches about 10 uA at ss_cold

* Z push copy, k = 2, with the 10 uA XC source
xmlpz PSZ PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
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
xmlnz NSZ NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmsx1 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 11 units, as ZP, long for strong inversion
xmsx2 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsx3 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsx4 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsx5 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsx6 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsx7 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsx8 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsx9 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsx10 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsx11 XC GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
* XC movement must not drag the cascode gate, or the Cc path loses its gain
xcnc NC GND sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xmnzc Z NC XC GND sky130_fd_pr__nfet_g5v0d10v5 w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58

* XC sink reference, two source units copied down
* The sink takes its gate from copies of source units, so source and sink share a ratio
* and differ by mismatch only. Two units average the reference pair's mismatch, which
* lands on the whole 16 uA. The NMOS units are long so that they run in strong inversion,
* where a threshold error moves their current about half as much as at w=42 l=2.8 in the
* same area. The PMOS reference cascode runs at the density of xmpzc, so CR stands where
* ZP does. At twice that width the core read 2.6 mV of offset at ff_hot with no load,
* against 1.6 mV.
xmsra CR PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsrb CR PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsrcc GR PC CR VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.45 uA a square, as xmpzc
xmnrc GR NC DR GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnrua DR GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnrub DR GR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output sink drive, push minus pull minus a band
* SINK sources a quarter of the X push current less a quarter of the pull current and a
* 0.2 uA band, that is the X current beyond about 1.5% of output error, into the enable
* block's mirror.
xlsk PSK PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of xmlp
xpsk SINK O PSK VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter push copy, light on O
xnsk SINK GN NSK GND sky130_fd_pr__nfet_05v0_nvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter pull copy, light on GN
xlnk NSK NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=18.58 ps=18.58 $ a quarter of xmln
xbsk SINK NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ band, 0.2 uA

* gm resistor and wiring
xrgm X REF GND sky130_fd_pr__res_high_po w=1.41 l=77 $ 18 kOhm

* power-down clamps
xpdo O ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpda A ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpddt DT ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdd D ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb B ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdgr GR ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdgn GN ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ddcc
