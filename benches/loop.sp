shale-rail regulation loop by Tian's method, cut at VG and at FB
.include ../cells/ldo.spice
.include fixture.spice

* the regulator with its loop nodes split, a probe in VG and one in FB
xdut vin vout 0 ref en vg_core vg fb_div fb_core ldo_open

* probes: voltage source from the driving side, current into the loaded side
vvg vg_core vg dc 0 ac 0
ivg 0 vg dc 0 ac 0
vfb fb_div fb_core dc 0 ac 0
ifb 0 fb_core dc 0 ac 0

vin vin 0 {vdd}
ven en 0 pwl(0 0 0.2u 0 0.201u 1.8)
viset iset 0 dc {iload * 1000}
xload vout iset softload
xref ref refsource
xcl vout loadcap

* benches/settled_op.py runs this deck with nodesets from a transient that enables the
* regulator, so each op starts from the regulating state. It is checked all the same.
.control
set num_threads=1
alter @ven[pwl] = [ 0 1.8 1 1.8 ]

op
let vout_dc = v(vout)
let ready = v(xdut.rdy) / v(vin)
if abs(vout_dc - 1.8) > 0.036 or ready < 0.9
  echo "error: the op is not the regulating state (vout $&vout_dc V, ready $&ready of vin)"
  quit 1
end
echo "vout_v = $&vout_dc"
alter vvg ac = 1
ac dec 40 1k 1g
write loop_vg_v.raw v(vg) i(vvg)
alter vvg ac = 0
alter ivg ac = 1
ac dec 40 1k 1g
write loop_vg_i.raw v(vg) i(vvg)
alter ivg ac = 0
alter vfb ac = 1
ac dec 40 1k 1g
write loop_fb_v.raw v(fb_core) i(vfb)
alter vfb ac = 0
alter ifb ac = 1
ac dec 40 1k 1g
write loop_fb_i.raw v(fb_core) i(vfb)
alter ifb ac = 0

* again with the divider as the only load
alter viset dc = 0
op
let vout_dc = v(vout)
let ready = v(xdut.rdy) / v(vin)
if abs(vout_dc - 1.8) > 0.036 or ready < 0.9
  echo "error: the op is not the regulating state (vout $&vout_dc V, ready $&ready of vin)"
  quit 1
end
echo "vout_0ma_v = $&vout_dc"
alter vvg ac = 1
ac dec 40 1k 1g
write loop_vg_0ma_v.raw v(vg) i(vvg)
alter vvg ac = 0
alter ivg ac = 1
ac dec 40 1k 1g
write loop_vg_0ma_i.raw v(vg) i(vvg)
alter ivg ac = 0
alter vfb ac = 1
ac dec 40 1k 1g
write loop_fb_0ma_v.raw v(fb_core) i(vfb)
alter vfb ac = 0
alter ifb ac = 1
ac dec 40 1k 1g
write loop_fb_0ma_i.raw v(fb_core) i(vfb)
alter ifb ac = 0
.endc
.end
