* ddcc_core bias: native beta multiplier, start-up kick, bias distribution

.subckt bias VIN GND ENB ENA PB PC NB NL NC IBLIM

* enable inverter
xinvp ENA ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn ENA ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* beta multiplier, 0.5 uA a branch
xmp1 PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets 1 uA/sq
xmp2 NG PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2 NG NG SN2 GND sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion
xmn1 PB NG RB1 GND sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ K = 4
xrb RB1 SN1 GND sky130_fd_pr__res_high_po w=0.35 l=100 $ n Vt ln4 / 0.5 uA
xsw1 SN1 ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw2 SN2 ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up kick
* The enable edge (or the supply ramp through ENA) couples S high, and MS1 pulls PB down
* until NB comes up and drains S. Nothing conducts once S is low.
xcs ENA S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xms1 PB S GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limits kick current
xms3 S NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms4 S ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS sink bias, weak inversion for low compliance
xmpb NB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnb NB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 uA/sq

* limiter bias, strong inversion
xmpl NL PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnl NL NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA/sq

* PMOS cascode bias
xmpc PC PC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA/sq, extra Vov
xmnpc PC NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS cascode bias
xmpnc NC PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnc NC NC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA/sq, extra Vov

* inrush limit reference for the enable block
xmib IBLIM NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 5 uA

* power-down clamps
xpdpb PB ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdpc PC ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdng NG ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnb NB ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnl NL ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnc NC ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
