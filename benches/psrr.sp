shale-rail supply rejection at 10 mA
.include ../cells/ldo.spice
.include fixture.spice

vin vin 0 dc {vdd} ac 1
ven en 0 1.8
viset iset 0 10
xload vout iset softload
xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

.control
set num_threads=1
op
let vout_dc = v(vout)
echo "vout_dc_v = $&vout_dc"

* An operating point with the regulator off rejects the supply well, so it must regulate.
if abs(vout_dc - 1.8) > 0.036
  echo "error: the output is at $&vout_dc V at the operating point, not within 2% of 1.8 V"
  quit
end

ac dec 20 1k 100meg
meas ac gain_100k find vdb(vout) at=100k
let psrr = -gain_100k
echo "psrr_db = $&psrr"
.endc
.end
