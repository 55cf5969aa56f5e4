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
| REF | input | 0.9 V | from a bandgap; carries the RGM current, at most 20 uA |
| EN | input | low below 0.4 V, high from 1.2 V to VIN | draws no current |

## Blocks

| Cell | File | Contents |
|---|---|---|
| ddcc_core | cells/ddcc_core.spice, cells/ddcc.spice, cells/bias.spice | DDCC, class-AB X stage, Z copies, XC cascode, RGM, beta-multiplier bias |
| pass_array | cells/pass_array.spice | 1.2 mm pfet_g5v0d10v5 at L = 0.5 um and a 1/1000 replica |
| divider | cells/divider.spice | 12 res_high_po units, 1:1, 15 uA |
| enable | cells/enable.spice | EN stage, ENB, VG pull-up, replica-sensed inrush limit |
| ldo | cells/ldo.spice | the top level: the four blocks, Cc = 15 pF (VOUT to XC) and Cd = 1.5 pF (VOUT to VG); ldo_open is the same with VG and FB split for the loop bench |

## Start-up

EN releases the bias first. The beta multiplier runs on its own small node (PM) and is
kicked through a resistor from a node clamped at two Vgs, so the kick does not grow with
VIN. PB, NB,
NL, NC and PC get ten or five times their own current until the core is ready, and land
near their final levels. NC stands about 0.2 V above a plain cascode level, so the X pull
device keeps out of triode while an empty output ramps and the X stage turns round quickly
when the output arrives. Ready (RDY) comes from two integrators, one fed through a PC
cascode and one through an NC cascode, so a lagging cascode line holds it low. Until ready
the enable block holds VG at VIN and keeps the VG clamp off. At ready the soft-start
reference on Y2 starts halfway between FB and REF and settles onto REF with 0.4 us, so a
charged output sees no step. While VOUT is below about 0.8 V a 10 uA pull-down walks VG
to conduction. An output sink, driven by the X push current beyond a band of about 1.5%,
pulls VOUT down after a release, a re-enable or a supply ramp, and draws leakage only in
regulation. With the core extracted the output is within 2% 2.1 to 2.6 us after enable
at every corner at 0, 1 and 10 mA. It overshoots 3.0% at most (ss_cold with the divider
alone) and does not overshoot at tt and ff_hot. These are the startup rows of the CI run
named under Results. A re-enable from a charged output settles within 2.5 us with at most
2% overshoot in the same run.

Over mismatch the start-up holds at tt and ff_hot but not at ss_cold, where the worst of
30 samples peaks 7.9% and settles in 3.9 us (the table under Results). At ready Y2S stands
halfway between FB and REF, so pair A saturates and the ramp is set by how well the X
stage's tails and pairs match rather than by the soft-start. With no load the output then
overshoots, and the output sink, which lets go slowly, pulls it back below the 2% band. A
linear soft-start that keeps X near REF met tt and ff_hot in a design round, but is not
part of this circuit yet (doc/failures.md, start-up under mismatch).

## Results

The core (ddcc_core) is drawn by layout/ddcc_core.py, clean in Magic and KLayout DRC and
matched in netgen LVS by `signoff run signoff/ddcc_core.toml`, and every whole-regulator
row below simulates its Magic extraction. The other blocks are schematics. The table was
typed out by `tools/results_table.py` from the clean-clone `.ci/run` of commit 6fedb20
(2026-12-25, empty HOME, 500 s of CI wall time on 8 cores, 58.4 core-minutes), whose two
sign-off runs ended in SIGNOFF PASS for ddcc_core and SIGNOFF OPEN for shale_rail. The tt
column is the worst typical-corner value of each row. The status column is signoff's own
wording. Its "on the schematic" refers to pass_array, divider and enable, which the run
simulated from their netlists, while ddcc_core is its extraction in every row. The loop
and psrr rows come from command benches (benches/settled_op.py), whose netlists signoff
does not track, so their status lacks those words although they simulate the same
extracted core and schematic blocks. Missed rows stand in signoff/pending with the
attempts in doc/failures.md. In the same run the core's own row, core_offset, reads
8.14 mV (ff_hot sample 8) against 9 mV, with the gate held at the no-load and full-load
levels of each corner. The row has little margin. With four other sets of seeds the same
core reads 8.56 to 13.58 mV, so a change of the core's netlist, which redraws the mismatch
of its extracted devices, can fail it by chance (doc/failures.md, error amplifier core).

Both edges of each start-up mismatch run are judged against the output level at the end
of the record, with the same load on. The worst samples of the 270 runs are:

| Corner | Load | Worst settling | Worst peak | Runs over a limit |
|---|---|---|---|---|
| tt | 0, 1, 10 mA | 2.46, 2.49, 2.48 us | 1.82, 4.63, 3.59% | none |
| ss_cold | 0, 1, 10 mA | 3.92, 3.14, 3.21 us | 7.85, 7.30, 5.95% | 27 of 90 |
| ff_hot | 0, 1, 10 mA | 2.11, 2.18, 2.19 us | 2.83, 0.06, 0.06% | none |

| Row | Limit | tt | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| Whole circuit through enable, load steps, line step and disable: settled output error from 1.8 V, typical corner alone | at most 2 | 0.1048 | 0.10483 | % | tt | met on the schematic |
| Whole circuit through enable, load steps, line step and disable: settled output error from 1.8 V, every corner | at most 2 | 0.1048 | 0.11247 | % | ss_cold | met on the schematic |
| Output within 1.8 V +-2% over load 0 to 10 mA, input 2.1 and 3.3 V, every corner, untrimmed | at most 2 | 0.128 | 0.32744 | % | ff_hot vdd=3.3 | met on the schematic |
| Output within 1.8 V +-2% over line, load and every corner, worst sample of the mismatch run, untrimmed | at most 2 | 1.299 | 1.4794 | % | ff_hot vdd=3.3 sample 18 | met on the schematic |
| Dropout at 10 mA, slow corner, -40 C | at most 250 | stated at ss_cold | 137.17 | mV | ss_cold | met on the schematic |
| Undershoot for a 0 to 10 mA load step with a 100 ns edge, extracted core, every corner | at most 150 | 142.8 | 161.69 | mV | ff_hot | missed on the schematic |
| Enable to within 2% of final output at 1 mA load | at most 3 | 2.448 | 2.4478 | us | tt | met on the schematic |
| Output overshoot after enable at 1 mA load | at most 5 | 0.0002245 | 2.064 | % | ss_cold | met on the schematic |
| Regulation loop phase margin from 0.1 to 10 mA | at least 45 | 45.66 | 45.66 | deg | tt iload=300u | met |
| Input current with no load, reference excluded, typical corner, 27 C | at most 60 | 58.5 | 58.503 | uA | tt | met on the schematic |
| Input current with enable low at 3.3 V, fast corner, 85 C | at most 2 | stated at ff_hot | 0.041645 | uA | ff_hot | met on the schematic |
| Supply rejection at 100 kHz, 10 mA load | at least 30 | 27.5 | 21.927 | dB | ss_cold | missed (stretch) |
| Worst undershoot over the long duty-cycled burst record, Verilog-A model | at most 80 | not measured |  | mV |  | not measured (stretch) |
| Phase margin of the DDCC follower loop that holds X at Y1 - Y2 + Y3, with its compensation load | at least 45 | 56.05 | 56.053 | deg | tt | met on the schematic |
| Beta-multiplier bias reaches 90% of its current after enable or a supply ramp, worst start case | at most 1 | 0.4649 | 1.4543 | us | ss_cold | missed |
| Supply margin of the amplifier stacks at 2.1 V, slow corner, -40 C | at least 0 | stated at ss_cold | -160 | mV | ss_cold | missed on the schematic |
| Verilog-A model against the transistors on load-step undershoot, same corner | at most 15 | not measured |  | % |  | not measured |
| Input current with no load at 3.3 V, reference excluded, typical corner, 27 C | at most 60 | 60.62 | 60.62 | uA | tt | missed on the schematic |
| Smallest settled pass current with the output held low, every corner | at least 20 | 24.49 | 24.493 | mA | tt | met on the schematic |
| Largest settled pass current with the output held low, every corner | at most 60 | 36.99 | 54.378 | mA | ff_hot | met on the schematic |
| Peak-to-peak ripple of the limited pass current, as a share of its mean | at most 5 | 1.11 | 1.1098 | % | tt | met on the schematic |
| Enable to within 2% of final output with the divider alone and at 10 mA | at most 3 | 2.453 | 2.5327 | us | ss_cold iload=0 | met on the schematic |
| Output overshoot after enable with the divider alone and at 10 mA | at most 5 | 0.0002049 | 3.0108 | % | ss_cold iload=0 | met on the schematic |
| Output peak above final after EN low for 0.3, 1.5, 3, 6 and 20 us from a charged output, 0, 1 and 10 mA, worst case | at most 5 | 1.245 | 1.9614 | % | ff_hot | met on the schematic |
| Re-enable edge to within 2% of final output after EN low for 0.3, 1.5, 3, 6 and 20 us, 0, 1 and 10 mA, worst case | at most 3 | 2.396 | 2.3961 | us | tt | met on the schematic |
| Output peak above final while VIN ramps from 0 in 10 and 1 us with EN tied to VIN, 0, 1 and 10 mA, worst case | at most 5 | 1.079 | 5.3293 | % | ff_hot | missed on the schematic |
| Output peak above the settled no-load level after each 10 to 0 mA release with a 100 ns edge, worst release | at most 150 | 201.7 | 280.84 | mV | ss_cold | missed on the schematic |
| Output peak above final after the enable and the re-enable from half charge of the duty cycle | at most 5 | 0.001918 | 2.0463 | % | ss_cold | met on the schematic |
| Output peak above the settled 1 mA level after the 10 to 1 mA release of the duty cycle | at most 150 | 118.8 | 186.2 | mV | ss_cold | missed on the schematic |
| VG clamp acting with the divider alone: second peak of VG after a 0.2 uA step into VG, as a share of the first, worse edge | at most 20 | 0 | 0 | % | tt | met on the schematic |
| Enable and re-enable to within 2% of final output at 0, 1 and 10 mA, worst sample of the mismatch run, every corner | at most 3 | 2.491 | 3.9177 | us | ss_cold iload=0 sample 21 | missed on the schematic |
| Output peak above final after enable and re-enable at 0, 1 and 10 mA, worst sample of the mismatch run, every corner | at most 5 | 4.629 | 7.8455 | % | ss_cold iload=0 sample 13 | missed on the schematic |

![Layout of ddcc_core](doc/ddcc_core_layout.png)

![Start-up at 1 mA, tt](doc/startup_tt.png)

![Load steps, tt](doc/load_step_tt.png)

![Loop gain at both cuts, tt](doc/loop_tt.png)

The layout picture is drawn by `make layout-png`, and the other three plots by
tools/plots.py from the raw files of the same CI run (`make plots` draws them from the
last sign-off run in build/).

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
