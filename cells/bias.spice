* ddcc_core bias: native beta multiplier, start-up kick, fast start, ready detector

.subckt bias VIN GND ENB ENA PB PC NB NL NC PF IBLIM RDY RDN

* enable inverter
xinvp ENA ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn ENA ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* beta multiplier, 0.5 uA a branch
* PM carries the multiplier alone, so it starts in tens of ns; PB is a buffered copy.
xmp1 PM PM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets 1 uA/sq
xmp2 NG PM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2 NG NG SN2 GND sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion
xmn1 PM NG RB1 GND sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ K = 4
xrb RB1 SN1 GND sky130_fd_pr__res_high_po w=0.35 l=100 $ n Vt ln4 / 0.5 uA
xsw1 SN1 ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw2 SN2 ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up kick
* The enable edge (or the supply ramp through ENA) couples S high, and MS1 pulls PM down
* until NB comes up and drains S. Nothing conducts once S is low. The resistor sets the
* kick current from PM's own level, so XMP1 takes it over a little past its final Vsg and
* the kick is about as strong at ff_hot as at ss_cold.
xcs ENA S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xms1 PM S KR GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrk KR GND GND sky130_fd_pr__res_high_po w=0.35 l=75 $ 70 kOhm
xms3 S NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms4 S ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S is clamped at two Vgs, so the kick current falls with Vt rather than rising with VIN.
* Unclamped, S coupled to near 3 V at 3.3 V and the kick ran 2.5 times stronger at ff_hot
* than at ss_cold, which drove PM 1 V past its level.
xsc1 S S SC GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc2 SC SC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS sink bias, weak inversion for low compliance
xmpb NB PM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnb NB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 uA/sq

* PB distribution, 0.8 uA
xmpbd PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two PM units
xmnpb PB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PB units at 1.45 uA

* limiter bias, strong inversion
xmpl NL PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnl NL NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA/sq

* PMOS cascode bias
xmpc PC PC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA/sq, extra Vov
xmnpc PC NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS cascode bias
xmpnc NC PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two PB units
* A long diode lifts NC, by 0.24 V at 28 squares a unit against a 1/5 diode, in regulation at
* ss_cold, so the X pull device keeps out of triode below its cascode while an empty output
* ramps. At 32 squares ngspice found no operating point for the x_loop bench at tt.
* NC lands up to 0.4 V high at ready when VIN is 3.3 V, and XC follows it down through the
* first microseconds of regulation, a drift the loop has to make up through Cc. Two units
* double the diode's gm: at slow, 85 C, 3.3 V NC then covers 62% of its way down in the
* first microsecond after ready, against 45% with one unit.
xmnc NC NC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units of 28 sq

* folding-source gate line PF
* One folding unit as a diode with its own 100 kOhm, fed from NB, so the resistor drop is
* the same on both sides of the mirror. The diode's own mismatch moves every folding unit
* alike.
xmfr PF PF SFR VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one folding unit as a diode
xrfr VIN SFR GND sky130_fd_pr__res_high_po w=0.69 l=190 $ 100 kOhm
xmfn PF NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 1.5 uA at the tail's density
xpdpf PF ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast start, on from enable until ready
* Each line gets extra source and diode current at its own density, so it moves several
* times faster and lands near its final level. Ready opens them. The boost sinks are short,
* because only their level, not their ratio, has to be close.
xfsnbp FNB PM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ ten units
xfsnbs NB FASTB FNB VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsnbd FNBD NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xfsnbw NB FAST FNBD GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfspbn FPB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ five distribution units
xfspbs PB FAST FPB GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfspbd FPBD PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfspbw PB FASTB FPBD VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsnlp FNL PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ five units
xfsnls NL FASTB FNL VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsnld FNLD NL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfsnlw NL FAST FNLD GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsncp FNC PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ ten units for the 1 pF bypass and the gates on NC
xfsncs NC FASTB FNC VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsncd FNCD NC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=14 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ten diode units
xfsncw NC FAST FNCD GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfspcn FPC NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ five units, long so PC does not overshoot
xfspcs PC FAST FPC GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfspcd FPCD PC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfspcw PC FASTB FPCD VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready detector
* RSP integrates a PM unit through a PC cascode and RSN a mirror of an NB unit through an
* NC cascode. Each crosses its inverter's threshold about 0.2 us after its side reaches
* final current. A late PC leaves the Z push copy off and a late NC leaves every pull
* path off, so both gate ready.
xrdp RDPS PM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one PM unit
xrdpc RSP PC RDPS VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrdpcap RSP GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
xrdprst RSP ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn RDNS NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA
xrdnc RDM NC RDNS GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrdmd RDM RDM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrdmc RSN RDM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrdncap RSN GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
xrdnrst RSN ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdrdm RDM ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready gate, RDY = RSP and RSN
xrdap RDN RSP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdbp RDN RSN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdan RDN RSP RDMID GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdbn RDMID RSN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdip RDY RDN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdin RDY RDN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast-start window, FAST = not ENB and not RDY
xfwp1 FW1 ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfwp2 FAST RDY FW1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfwn1 FAST ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfwn2 FAST RDY GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfwip FASTB FAST VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfwin FASTB FAST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inrush limit reference for the enable block
xmib IBLIM NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 5 uA

* power-down clamps
xpdpm PM ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdpb PB ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdpc PC ENA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdng NG ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnb NB ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnl NL ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnc NC ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
