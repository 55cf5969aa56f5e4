# shale-rail

shale-rail is a capless low-dropout regulator IP for SKY130. It supplies 1.8 V at up
to 10 mA from a 2.1 to 3.3 V input to the VCO and PA-driver domain of a duty-cycled
radio, and it is back within 2% of its output 3 us after enable, so the radio can sleep
between packets. The load is an on-chip 100 pF capacitor, and no capacitor leaves the
chip. Every device is a 5 V device because the input reaches 3.3 V.

The error amplifier is a differential difference current conveyor (DDCC). The divider
tap drives Y1 and the 0.9 V reference drives Y2 and Y3, so X follows the tap, and RGM
from X to the reference turns the error into a current. A class-AB translinear X stage
carries that current, and its Z copies push or pull the pass gate with twice the error
current. There is no tail current to limit the slew. Compensation is current-buffer
compensation: Cc runs from VOUT into XC, the low-impedance source of the Z pull-copy
cascode, so a falling output pulls the pass gate down at once.

```
 VIN ───────┬──────────────────┬────────────────────────────┐
            │                  │                            │
 EN ──► [ enable ] ──ENB──► [ ddcc_core ] ──Z──► VG ──► [ pass_array ] ──┬──► VOUT
            │   ▲   ▲          ▲    ▲     ▲          │   │ REPL          │
            │   │   └─ IBLIM ──┘    │     └─ XC ◄─ Cc ───┼───────────────┤
            │   │                   │                └── Cd ─────────────┤
            │   └──────── REPL ─────┼────────────────────┘               │
            └── VG pull-up,         FB ◄────── [ divider ] ◄─────────────┘
                inrush limit        REF (Y2, Y3, RGM from X) ◄── bandgap
```

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 2.1 to 3.3 V | the only supply |
| VOUT | output | 1.8 V, 0 to 10 mA | 100 pF on-chip load expected |
| GND | ground | | substrate tie |
| REF | input | 0.9 V | from a bandgap; carries the RGM current (below) |
| EN | input | low below 0.4 V, high from 1.2 V to VIN | draws no current |

REF must be settled before EN rises, and the start-up times count from EN with REF
settled. The current out of REF peaks while the output ramps after enable: 21.8 uA at
fast, 27 C, 3.3 V with 10 mA, and 19.2 uA at tt, 3.3 V with 1 mA (the startup bench at the
crossings listed under Start-up). In regulation and through the load steps of the
load_step bench it stays under 5 uA. VIN was characterised with steps of 2 us between the
corner's supply and 2.1 V (the duty_cycle bench). Faster steps and dips below 2.1 V
disturb the output beyond the 2% band and lie outside the characterised range.

## Blocks

| Cell | File | Contents |
|---|---|---|
| ddcc_core | cells/ddcc_core.spice, cells/ddcc.spice, cells/bias.spice | DDCC, class-AB X stage, Z copies, XC cascode, RGM, beta-multiplier bias |
| pass_array | cells/pass_array.spice | 1.2 mm pfet_g5v0d10v5 at L = 0.5 um and a 1/1000 replica |
| divider | cells/divider.spice | 12 res_high_po units, 1:1, 15 uA |
| enable | cells/enable.spice | EN stage, ENB, VG pull-up, replica-sensed inrush limit |
| ldo | cells/ldo.spice | the top level: the four blocks, Cc = 15 pF (VOUT to XC) and Cd = 1.8 pF (VOUT to VG); ldo_open is the same with VG and FB split for the loop bench |

## Start-up

EN releases the bias first. The beta multiplier runs on its own small node (PM) and is
kicked through a resistor from a node clamped at two Vgs, so the kick does not grow with
VIN. PB, NB, NL, NC and PC get ten or five times their own current until the core is
ready, and land near their final levels. NC stands about 0.2 V above a plain cascode
level, so the X pull device keeps out of triode while an empty output ramps. Ready (RDY)
comes from two integrators, one fed through a PC cascode and one through an NC cascode,
so a lagging cascode line holds it low. Until ready the enable block holds VG at VIN and
keeps the VG clamp off. At ready the soft-start reference on Y2 starts halfway between FB
and REF and settles onto REF with about 0.3 us, so a charged output sees no step. While
VOUT is below about 0.8 V a 10 uA pull-down walks VG to conduction.

An empty output ramps faster than the soft-start, so pair A saturates and the X stage
pulls X about 0.15 to 0.4 V below REF, with the X pull device at its limit. A native diode
from GN to that device's drain (the GN clamp) holds GN at the edge of its triode region.
GN and O therefore do not wind up during the ramp, and the X stage lets go as soon as FB
reaches Y2S. An output sink, driven by the X push current beyond a band of about 1.5%,
pulls VOUT down after a release, a re-enable or a supply ramp, and draws leakage only in
regulation.

With the core extracted the output is within 2% 1.53 to 2.65 us after enable at every
corner at 0, 1 and 10 mA, and overshoots 2.5% at most (tt with the divider alone). A
re-enable from a charged output settles within 2.6 us with at most 1.7% overshoot. These
are the startup and reenable rows of the run named under Results. Across every crossing
of typical, slow and fast transistors with -40, 27 and 85 C and 2.1 and 3.3 V, at 0, 1 and
10 mA (54 runs of the startup bench on the same netlists), the output settles within
2.65 us (slow, 85 C, 2.1 V, 10 mA) and overshoots 4.1% at most (fast, 27 C, 2.1 V, divider
alone). Project rows hold fast, -40 C and slow, 85 C at both ends of the supply range.

Over mismatch the start-up holds at ff_hot but not at ss_cold or tt (the table under
Results). At ss_cold the output approaches from below, and in samples with a late ready
and a weak pull the last 2% comes after 3 us (3.48 us at worst). At tt one sample of 30
peaks 6.9%: its X pull runs high, the output ramps at 2.5 V/us, and with no load the stop
at the top of the ramp is a small load release that the push side catches late
(doc/failures.md, start-up at the crossings).

## Results

The core (ddcc_core) is drawn by layout/ddcc_core.py, clean in Magic and KLayout DRC and
matched in netgen LVS by `signoff run signoff/ddcc_core.toml`, and every whole-regulator
row below simulates its Magic extraction. The other blocks are schematics. The table was
typed out by `tools/results_table.py` from `signoff run signoff/shale_rail.toml` on the
netlists of commit cfc45df by `.ci/run` in a fresh clone (2026-12-25, 8 cores), which
ended in SIGNOFF OPEN. Its cells differ in one comment only from those of commit
6fedda1, whose run the design review's figures come from. The tt
column is the worst typical-corner value of each row. The status column is signoff's own
wording. Its "on the schematic" refers to pass_array, divider and enable, which the run
simulated from their netlists, while ddcc_core is its extraction in every row. The loop
and psrr rows come from command benches (benches/settled_op.py), whose netlists signoff
does not track, so their status lacks those words although they simulate the same
extracted core and schematic blocks. The phase-margin rows use Tian's method at two
cuts, between the core's Z output and VG (Cd stays on the VG side) and at FB, and take
the smaller margin. A cut at the pass-array gate opens Cd as well, so its margin is not
this figure. Missed
rows stand in signoff/pending with the attempts in doc/failures.md.

The core's own row, core_offset, reads 6.56 mV (ss_cold sample 20) against 9 mV in
`signoff run signoff/ddcc_core.toml` on the same netlists, with the gate held at the
no-load and full-load levels of each corner (RMS 2.58, 2.55 and 3.26 mV at tt, ss_cold
and ff_hot). With four other sets of seeds (`signoff sim signoff/ddcc_core.toml
core_offset --samples 30 --seed N`, N = 2 to 5) it reads 6.36 to 8.63 mV, and none of the
450 samples is over 9 mV.

The start-up mismatch rows have no figure in the table, because one of their 270 runs
(ss_cold, 10 mA, sample 5) gives no value: its re-enable still creeps up in the last
microsecond of the record. Both edges of each run are judged against the output level at
the end of the record, with the same load on. The worst of the other 269 runs are:

| Corner | Load | Worst settling | Worst peak | Runs over a limit |
|---|---|---|---|---|
| tt | 0, 1, 10 mA | 2.28, 2.21, 2.24 us | 6.90, 6.55, 5.92% | 3 of 90 (sample 10) |
| ss_cold | 0, 1, 10 mA | 3.33, 3.48, 3.04 us | 1.67, 0.67, 0.42% | 8 of 89 |
| ff_hot | 0, 1, 10 mA | 1.94, 2.07, 2.09 us | 0.02, 0.02, 0.01% | none |

| Row | Limit | tt | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| Whole circuit through enable, load steps, line step and disable: settled output error from 1.8 V, typical corner alone | at most 2 | 0.04036 | 0.040357 | % | tt | met on the schematic |
| Whole circuit through enable, load steps, line step and disable: settled output error from 1.8 V, every corner | at most 2 | 0.04036 | 0.055494 | % | ff_hot | met on the schematic |
| Output within 1.8 V +-2% over load 0 to 10 mA, input 2.1 and 3.3 V, every corner, untrimmed | at most 2 | 0.04361 | 0.20933 | % | ff_hot vdd=3.3 | met on the schematic |
| Output within 1.8 V +-2% over line, load and every corner, worst sample of the mismatch run, untrimmed | at most 2 | 0.8767 | 0.94556 | % | ff_hot vdd=3.3 sample 15 | met on the schematic |
| Dropout at 10 mA, slow corner, -40 C | at most 250 | stated at ss_cold | 140.74 | mV | ss_cold | met on the schematic |
| Undershoot for a 0 to 10 mA load step with a 100 ns edge, extracted core, every corner | at most 150 | 147.6 | 167.36 | mV | ff_hot | missed on the schematic |
| Enable to within 2% of final output at 1 mA load | at most 3 | 1.531 | 2.5557 | us | ss_cold | met on the schematic |
| Output overshoot after enable at 1 mA load | at most 5 | 1.154 | 1.1539 | % | tt | met on the schematic |
| Regulation loop phase margin from 0.1 to 10 mA | at least 45 | 48.8 | 48.803 | deg | tt iload=300u | met |
| Input current with no load, reference excluded, typical corner, 27 C | at most 60 | 58.73 | 58.735 | uA | tt | met on the schematic |
| Input current with enable low at 3.3 V, fast corner, 85 C | at most 2 | stated at ff_hot | 0.046297 | uA | ff_hot | met on the schematic |
| Supply rejection at 100 kHz, 10 mA load | at least 30 | 27.39 | 21.914 | dB | ss_cold | missed (stretch) |
| Worst undershoot over the long duty-cycled burst record, Verilog-A model | at most 80 | not measured |  | mV |  | not measured (stretch) |
| Phase margin of the DDCC follower loop that holds X at Y1 - Y2 + Y3, with its compensation load | at least 45 | 56.12 | 56.117 | deg | tt | met on the schematic |
| Beta-multiplier bias reaches 90% of its current after enable or a supply ramp, worst start case | at most 1 | 0.4649 | 1.4197 | us | ss_cold | missed |
| Supply margin of the amplifier stacks at 2.1 V, slow corner, -40 C | at least 0 | stated at ss_cold | -160 | mV | ss_cold | missed on the schematic |
| Verilog-A model against the transistors on load-step undershoot, same corner | at most 15 | not measured |  | % |  | not measured |
| Regulation loop phase margin at 0.4, 0.5 and 0.6 mA | at least 45 | 48.43 | 48.433 | deg | tt iload=400u | met |
| Regulation loop phase margin from 0.1 to 10 mA, slow transistors, 85 C, 3.3 V | at least 45 | stated at ss_cold | 47.764 | deg | ss_cold iload=400u temp=85 vdd=3.3 | met |
| Input current with no load at 3.3 V, reference excluded, typical corner, 27 C | at most 60 | 60.86 | 60.86 | uA | tt | missed on the schematic |
| Smallest settled pass current with the output held low, every corner | at least 20 | 24.43 | 24.425 | mA | tt | met on the schematic |
| Largest settled pass current with the output held low, every corner | at most 60 | 36.75 | 54.365 | mA | ff_hot | met on the schematic |
| Peak-to-peak ripple of the limited pass current, as a share of its mean | at most 5 | 0.01845 | 0.19515 | % | ss_cold | met on the schematic |
| Enable to within 2% of final output with the divider alone and at 10 mA | at most 3 | 1.743 | 2.6464 | us | ss_cold iload=10m | met on the schematic |
| Output overshoot after enable with the divider alone and at 10 mA | at most 5 | 2.526 | 2.5256 | % | tt iload=0 | met on the schematic |
| Enable to within 2% of final output at 0, 1 and 10 mA, fast transistors, -40 C, 2.1 and 3.3 V | at most 3 | stated at ff_hot | 1.7361 | us | ff_hot iload=10m temp=-40 vdd=2.1 | met on the schematic |
| Output overshoot after enable at 0, 1 and 10 mA, fast transistors, -40 C, 2.1 and 3.3 V | at most 5 | stated at ff_hot | 3.2464 | % | ff_hot iload=0 temp=-40 vdd=3.3 | met on the schematic |
| Enable to within 2% of final output at 0, 1 and 10 mA, slow transistors, 85 C, 2.1 and 3.3 V | at most 3 | stated at ss_cold | 2.6527 | us | ss_cold iload=10m temp=85 vdd=2.1 | met on the schematic |
| Re-enable edge to within 2% of final output after EN low for 0.3, 1.5, 3, 6 and 20 us, 0, 1 and 10 mA, slow transistors, 85 C, 2.1 and 3.3 V | at most 3 | stated at ss_cold | 2.6427 | us | ss_cold temp=85 vdd=2.1 | met on the schematic |
| Output peak above final after EN low for 0.3, 1.5, 3, 6 and 20 us from a charged output, 0, 1 and 10 mA, worst case | at most 5 | 1.699 | 1.6986 | % | tt | met on the schematic |
| Re-enable edge to within 2% of final output after EN low for 0.3, 1.5, 3, 6 and 20 us, 0, 1 and 10 mA, worst case | at most 3 | 1.778 | 2.583 | us | ss_cold | met on the schematic |
| Output peak above final while VIN ramps from 0 in 10 and 1 us with EN tied to VIN, 0, 1 and 10 mA, worst case | at most 5 | 1.161 | 3.3405 | % | ff_hot | met on the schematic |
| Undershoot for a 0 to 10 mA load step with a 100 ns edge, extracted core, typical transistors, 27 C, 2.1 V | at most 150 | 154.3 | 154.26 | mV | tt vdd=2.1 | missed on the schematic |
| Output peak above the settled no-load level after each 10 to 0 mA release with a 100 ns edge, worst release | at most 150 | 211.4 | 287.23 | mV | ss_cold | missed on the schematic |
| Output peak above final after the enable and the re-enable from half charge of the duty cycle | at most 5 | 1.129 | 1.1295 | % | tt | met on the schematic |
| Output peak above the settled 1 mA level after the 10 to 1 mA release of the duty cycle | at most 150 | 124.8 | 194.99 | mV | ss_cold | missed on the schematic |
| VG clamp acting with the divider alone: second peak of VG after a 0.2 uA step into VG, as a share of the first, worse edge | at most 20 | 0 | 0 | % | tt | met on the schematic |
| Enable and re-enable to within 2% of final output at 0, 1 and 10 mA, worst sample of the mismatch run, every corner | at most 3 | not measured |  | us |  | not measured |
| Output peak above final after enable and re-enable at 0, 1 and 10 mA, worst sample of the mismatch run, every corner | at most 5 | not measured |  | % |  | not measured |

The undershoot is over 150 mV at typical transistors, 27 C and 2.1 V (154.3 mV,
undershoot_typical_low_supply) as well as at ff_hot (167.4 mV); both rows stand unmet in
signoff/pending.

![Layout of ddcc_core](doc/ddcc_core_layout.png)

![Start-up at 1 mA, tt](doc/startup_tt.png)

![Load steps, tt](doc/load_step_tt.png)

![Loop gain at both cuts, tt](doc/loop_tt.png)

The layout picture is drawn by `make layout-png`, and the other three plots by
tools/plots.py from the raw files of the same sign-off run (`make plots` draws them from
the last sign-off run in build/).

## Building and testing

The project needs ngspice, GNU make, Python 3 with venv, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make test` | builds the gm/ID tables and the sizing report, runs pytest, then `signoff run` on each configuration in signoff/ |
| `make run` | draws the core if it is not drawn, then simulates the whole regulator through its duty cycle at the typical corner and prints its figures |
| `make tables` | gm/ID and fT tables from the PDK models into build/tables/ |
| `make sizing` | first-cut sizes from the tables beside the sizes the cells now draw, with the reason for each move |
| `make plots` | the README plots from the last local `signoff run` |
| `make layout` | draws the core into build/gds/ddcc_core.gds when the cells or the layout script are newer (needs Magic and `$PDK_ROOT`) |
| `make layout-png` | the layout picture doc/ddcc_core_layout.png |
| `make wire-caps` | extracts the core and prints the wiring capacitance of each net (`NETS="xbias_rsp xamp_o"` for some) |
| `make offset-sensitivity` | each device's share of the core's tap offset sigma at the no-load and full-load gate levels, from one schematic run at `CORNER` (tt unless given), into build/offset_sensitivity/ |

CI runs `.ci/run`, which installs what is missing, calls `make test`, and prints its wall
time and the user time of everything it ran (core-minutes), the figure that a two-core
machine pays.

The measurement code in shale_meas/ reads ngspice raw files and measures settling,
overshoot, undershoot, windowed error, the dropout crossing and Tian-method loop gain.
benches/post.py uses it after each bench that needs it. Its tests in tests/ run on
synthetic waveforms that tests/cases/make_cases.py writes into a temporary folder at the
start of each pytest session; no raw file is committed.

Most benches are plain transient decks that enable the regulator and read settled
windows, so no bench depends on ngspice finding a DC operating point of the enabled
regulator. The two small-signal benches (loop and psrr) cannot, so benches/settled_op.py
runs each of them as a signoff command bench in two passes: a transient that enables the
regulator writes every node voltage, and the deck then runs with those voltages as
.nodeset, so each of its operating points converges directly. The run fails if any op
still needs gmin or source stepping or ngspice's transient fallback, and each deck checks
that its op regulates (output within 2% of 1.8 V, ready high).

The design failures met so far are in doc/failures.md, and the review findings with the
runs that cover them are in doc/design_review.rst.
