shale-rail supply rejection at 10 mA
.include ../cells/ldo.spice
.include fixture.spice

vin vin 0 dc {vdd} ac 1
ven en 0 pwl(0 0 0.2u 0 0.201u 1.8)
viset iset 0 10
xload vout iset softload
xref ref refsource
xcl vout loadcap
xdut vin vout 0 ref en ldo

* Run by benches/settled_op.py from nodesets of its own start-up. An op with the
* regulator off rejects the supply well, so the op must be the regulating state.
.control
set num_threads=1
alter @ven[pwl] = [ 0 1.8 1 1.8 ]
op
let vout_dc = v(vout)
let ready = v(xdut.xtop.rdy) / v(vin)
if abs(vout_dc - 1.8) > 0.036 or ready < 0.9
  echo "error: the op is not the regulating state (vout $&vout_dc V, ready $&ready of vin)"
  quit 1
end
echo "vout_dc_v = $&vout_dc"

ac dec 20 1k 100meg
meas ac gain_100k find vdb(vout) at=100k
let psrr = -gain_100k
echo "psrr_db = $&psrr"
.endc
.end
