* shale-rail feedback divider, VOUT to FB to GND

.subckt divider VOUT FB GND

* upper half, six units of 10 kOhm
* 59 um2 a unit keeps the ratio sigma under 0.1%
xtop1 VOUT top1 GND sky130_fd_pr__res_high_po w=1.41 l=42
xtop2 top1 top2 GND sky130_fd_pr__res_high_po w=1.41 l=42
xtop3 top2 top3 GND sky130_fd_pr__res_high_po w=1.41 l=42
xtop4 top3 top4 GND sky130_fd_pr__res_high_po w=1.41 l=42
xtop5 top4 top5 GND sky130_fd_pr__res_high_po w=1.41 l=42
xtop6 top5 FB GND sky130_fd_pr__res_high_po w=1.41 l=42

* lower half, same units, interleaved with the upper half when drawn
xbot1 FB bot1 GND sky130_fd_pr__res_high_po w=1.41 l=42
xbot2 bot1 bot2 GND sky130_fd_pr__res_high_po w=1.41 l=42
xbot3 bot2 bot3 GND sky130_fd_pr__res_high_po w=1.41 l=42
xbot4 bot3 bot4 GND sky130_fd_pr__res_high_po w=1.41 l=42
xbot5 bot4 bot5 GND sky130_fd_pr__res_high_po w=1.41 l=42
xbot6 bot5 GND GND sky130_fd_pr__res_high_po w=1.41 l=42

* estimated wiring
cwire_fb FB GND 20f

.ends divider
