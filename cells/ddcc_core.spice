* ddcc_core: the DDCC error amplifier with its bias, the layout core

.include bias.spice
.include ddcc.spice

.subckt ddcc_core VIN GND FB REF X XC Z ENB IBLIM RDY SINK
xbias VIN GND ENB ENA PB PC NB NL NC PF IBLIM RDY RDN bias
xamp VIN GND FB REF X X XC Z ENA ENB PB PC NB NL NC PF SINK RDN ddcc
.ends ddcc_core
