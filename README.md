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

## Results

Every figure below is from the schematic: no block is drawn or extracted yet, so the
undershoot row, which the specification states for the extracted core, is judged here on
the schematic too. The table comes from `.ci/run` on a clean clone of commit 8a4bc52,
run on 2026-12-24 (354 s wall time on 8 cores), whose `signoff run
signoff/shale_rail.toml` ended in SIGNOFF OPEN. It was typed out by
`tools/results_table.py` from that run's spec/table.md and spec/values.csv; the tt
column is the worst typical-corner value of each row. Missed rows stand in
signoff/pending with the attempts made in doc/failures.md. PSRR and the model undershoot
are stretch rows.

| Row | Limit | tt | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| Whole circuit through enable, load steps, line step and disable: settled output error from 1.8 V, typical corner alone | at most 2 | 0.06385 | 0.063847 | % | tt | met on the schematic |
| Whole circuit through enable, load steps, line step and disable: settled output error from 1.8 V, every corner | at most 2 | 0.06385 | 0.069316 | % | ff_hot | met on the schematic |
| Output within 1.8 V +-2% over load 0 to 10 mA, input 2.1 and 3.3 V, every corner, untrimmed | at most 2 | 0.0405 | 0.212 | % | ff_hot vdd=3.3 | met on the schematic |
| Output within 1.8 V +-2% over line, load and every corner, worst sample of the mismatch run, untrimmed | at most 2 | 1.539 | 2.0145 | % | ff_hot vdd=3.3 sample 13 | missed on the schematic |
| Dropout at 10 mA, slow corner, -40 C | at most 250 | stated at ss_cold | 132.94 | mV | ss_cold | met on the schematic |
| Undershoot for a 0 to 10 mA load step with a 100 ns edge, extracted core, every corner | at most 150 | 136 | 152.87 | mV | ff_hot | missed on the schematic |
| Enable to within 2% of final output at 1 mA load | at most 3 | 2.146 | 2.9043 | us | ss_cold | met on the schematic |
| Output overshoot after enable at 1 mA load | at most 5 | 0.001015 | 2.5436 | % | ff_hot | met on the schematic |
| Regulation loop phase margin from 0.1 to 10 mA | at least 45 | 47.99 | 46.813 | deg | ff_hot iload=1m | met on the schematic |
| Input current with no load, reference excluded, typical corner, 27 C | at most 60 | 54.33 | 54.325 | uA | tt | met on the schematic |
| Input current with enable low at 3.3 V, fast corner, 85 C | at most 2 | stated at ff_hot | 0.041468 | uA | ff_hot | met on the schematic |
| Supply rejection at 100 kHz, 10 mA load | at least 30 | 30.73 | 24.395 | dB | ss_cold | missed on the schematic (stretch) |
| Worst undershoot over the long duty-cycled burst record, Verilog-A model | at most 80 | not measured |  | mV |  | not measured (stretch) |
| Phase margin of the DDCC follower loop that holds X at Y1 - Y2 + Y3, with its compensation load | at least 45 | 59.42 | 59.417 | deg | tt | met |
| Beta-multiplier bias reaches 90% of its current after enable or a supply ramp, worst start case | at most 1 | 0.08113 | 0.21232 | us | ss_cold | met on the schematic |
| Supply margin of the amplifier stacks at 2.1 V, slow corner, -40 C | at least 0 | stated at ss_cold | 320 | mV | ss_cold | met on the schematic |
| Verilog-A model against the transistors on load-step undershoot, same corner | at most 15 | not measured |  | % |  | not measured |
| Smallest settled pass current with the output held low, every corner | at least 20 | 24.94 | 23.948 | mA | ss_cold | met on the schematic |
| Largest settled pass current with the output held low, every corner | at most 60 | 34.11 | 49.876 | mA | ff_hot | met on the schematic |
| Peak-to-peak ripple of the limited pass current, as a share of its mean | at most 5 | 0.4255 | 0.42546 | % | tt | met on the schematic |

![Start-up at 1 mA, tt](doc/startup_tt.png)

![Load steps, tt](doc/load_step_tt.png)

![Loop gain at both cuts, tt](doc/loop_tt.png)

The three plots were drawn by tools/plots.py from the raw files of the same run (`make
plots` runs it on the last local sign-off run).

## Building and testing

The project needs ngspice, GNU make, Python 3 with venv, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make test` | builds the gm/ID tables and the sizing report, runs pytest, then `signoff run` on each configuration in signoff/ |
| `make run` | simulates the whole regulator through its duty cycle at the typical corner and prints its figures |
| `make tables` | gm/ID and fT tables from the PDK models into build/tables/ |
| `make sizing` | first-cut sizes from the tables, with the reason for each |
| `make plots` | the README plots from the last local `signoff run` |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

The measurement code in shale_meas/ reads ngspice raw files and measures settling,
overshoot, undershoot, windowed error, the dropout crossing and Tian-method loop gain.
benches/post.py uses it after each bench that needs it. Its tests in tests/ run on
synthetic waveforms that tests/cases/make_cases.py writes into a temporary folder at the
start of each pytest session; no raw file is committed.

The design failures met so far are in doc/failures.md, and the review findings with the
runs that cover them are in doc/design_review.rst.
