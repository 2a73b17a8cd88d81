# kagbioamp

kagbioamp is a fully differential neural-recording amplifier IP on IHP SG13G2 (sg13_lv devices and cap_cmim capacitors).
It amplifies electrode signals by 40 dB from about 50 Hz (94 Hz at the fast, hot corner) to beyond 20 kHz, with under 5 uVrms of input noise, from a 1.08 to 1.32 V supply, with a capacitive-resistive common-mode feedback that runs without any clock.

The electrodes couple through C1 (216 pF a side) into a folded-cascode OTA with a wide PMOS input pair in weak inversion (800 um2 a side at 4 uA).
C2 (2 pF) in parallel with a pseudo-resistor closes the loop, so the midband gain is set by C1/C2 and the pseudo-resistor sets the high-pass corner.
Two 2 pF capacitors with pseudo-resistors beside them average the outputs onto a sense node, and a small NMOS error pair holds that node at vref through the OTA's controlled top sources.
Every pseudo-resistor is a series string of cells whose current is odd in the voltage across them (four in the feedback network, eight of a low-leakage kind in the sense network), so the output signal pumps almost no charge into the sense node and the output common mode stays at vref.
The settle pin shorts the pseudo-resistors and ties the OTA inputs to vref, and its release auto-zeroes the OTA in two steps.

```
               C1
 inp --||--+-- xp --> OTA (+)      outp --+-- Cc || R --+
           |                              |             |
           +-- C2 || R -- outn            |             +-- vs --> error pair <-- vref
                                          |             |               |
           +-- C2 || R -- outp            |             |              cmc --> OTA top sources
           |                       outn --|-- Cc || R --+
 inn --||--+-- xn --> OTA (-)             |
                                        (2 pF loads)
 settle: gates across every R and from xp, xn to vref        bias: ibias (1 uA) --> vbp vbn vcp, pseudo-resistor bias
```

doc/datasheet.rst is the datasheet, with the characteristics at each corner, the noise breakdown, the curves and how to use the behavioural model.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | electrode inputs, AC coupled through C1 |
| outp, outn | output | differential output, common mode at vref, for up to 2 pF each |
| vref | input | reference from the system, 0.45 vdd, through up to 1 kOhm |
| ibias | input | 1 uA reference current into the IP |
| settle | input | active high; releases the amplifier on its falling edge |
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 70 C |

## Blocks

| Block | File | Current |
|---|---|---|
| feedback network (C1, C2, pseudo-resistors, settle gates, settle buffer and release delay) | circuits/fbnet.sp | 0.55 uA |
| pseudo-resistor cells of the feedback network and of the CMFB sense strings | circuits/pseudo.sp | 2 nA a cell |
| folded-cascode OTA, with its own sink reference and cascode bias | circuits/ota.sp | 12.5 uA |
| CMFB | circuits/cmfb.sp | 2 uA |
| bias | circuits/bias.sp | 3 uA with ibias |
| top level | circuits/kagbioamp.sp | 18.4 uA at tt |
| behavioural model of the whole amplifier, in Verilog-A | model/kagbioamp.va | |

## Layout

The OTA and the CMFB are drawn in KLayout Python (layout/ota.py, layout/cmfb.py) from the kit's PCells, and the feedback network and the bias block stay schematic.
The OTA takes 232.2 x 104.7 um (24,318 um2) and the CMFB 396.1 x 66.7 um (26,401 um2).
The input pair is a two-dimensional common-centroid array with dummy fingers, the two Cc are eight cross-coupled cmim units, and the two sense strings are interleaved in one array of cells.
Both blocks pass the kit's DRC and LVS in their own configurations (signoff/ota.toml, signoff/cmfb.toml), and the main configuration simulates every row with both blocks from their extracted netlists.
doc/layout.rst describes the matching as drawn, the own rule margins and how the extracted netlist is prepared.

## Results

The table is spec/table.md of the run of `signoff run signoff/kagbioamp.toml` on commit 891f9dc on 2026-12-24 (signoff 1.6c, 795 s for the rows, 14 min in all).
Every row simulates the OTA and the CMFB from their extracted layouts (Magic's extraction with parallel fingers merged, wiring capacitance included) and the feedback network and the bias block from their schematics, with the kit's junction areas and estimated wire loads.
signoff calls that status "on the schematic" while any block stays schematic.
The two model rows judge the Verilog-A model, whose parameters the model testbench fits from block testbenches of the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| spike train recorded from power-up, typical corner | at least 38.5, at most 41.5 | 40.011 | dB | tt | 40.011 | 40.011 | met on the schematic |
| spike train recorded from power-up, every corner | at least 38.5, at most 41.5 | 39.97 | dB | fast_hot | 39.97 | 40.011 | met on the schematic |
| midband differential gain | at least 38.5, at most 41.5 | 40.03 | dB | tt | 39.995 | 40.03 | met on the schematic |
| upper -3 dB frequency | at least 7200 | 20624 | Hz | fast_hot | 20624 | 21047 | met on the schematic |
| input-referred noise, 1 Hz to 7.2 kHz | at most 5 | 4.1261 | uVrms | fast_hot | 3.5111 | 4.1261 | met on the schematic |
| supply current | at most 25 | 18.348 | uA | tt | 18.348 | 18.348 | met on the schematic |
| THD at 800 mVpp differential output, 1 kHz | at most 1 | 0.13782 | % | fast_hot | 0.086099 | 0.13782 | met on the schematic |
| output common-mode excursion at 800 mVpp differential output, 1 kHz | at most 5 | 3.1559 | mVpp | slow_cold | 0.22063 | 3.1559 | met on the schematic |
| output common-mode excursion at 800 mVpp differential output, 1 kHz, worst of the mismatch run at each corner | at most 5 | 5.5866 | mVpp | slow_cold sample 17 | 0.19502 | 5.5866 | missed on the schematic |
| CMRR at 1 kHz, worst of the fixed-seed mismatch run at each corner | at least 50 | 67.962 | dB | fast_hot sample 16 | 67.962 | 113.73 | met on the schematic |
| phase margin of the differential loop | at least 50 | 109.94 | deg | fast_hot | 109.94 | 115.93 | met on the schematic |
| phase margin of the common-mode loop | at least 50 | 56.178 | deg | fast_hot | 56.178 | 58.618 | met on the schematic |
| output distance from V_REF 1 ms after settle is released | at most 30 | 2.8428 | mV | slow_cold | 0.97849 | 2.8428 | met on the schematic |
| output distance from V_REF 1 ms after settle is released, untrimmed, worst of the mismatch run at each corner | at most 30 | 11.27 | mV | slow_cold sample 17 | 0.19649 | 11.27 | met on the schematic |
| midband gain of the Verilog-A model against the transistors | at most 0.3 | 0.0185 | dB | fast_hot | 0.0048 | 0.0185 | met on the schematic |
| lower -3 dB frequency at 37 C, typical | at most 1 | 47.968 | Hz | tt temp=37 | 47.968 | 47.968 | missed on the schematic (stretch) |
| input-referred noise, 1 Hz to 7.2 kHz | at most 3.5 | 4.1261 | uVrms | fast_hot | 3.5111 | 4.1261 | missed on the schematic (stretch) |
| output common mode against vref at the DC operating point, settle low | at most 30 | 3.2916 | mV | slow_cold | 0.35729 | 3.2916 | met on the schematic |
| input pair tail's drain-source voltage over its saturation voltage, settle low, worst of the mismatch run at each corner | at least 30 | 70.089 | mV | slow_cold sample 14 | 70.089 | 405.07 | met on the schematic |
| margin of the lowest saturated output under vref - 230 mV, worst of the mismatch run at each corner | at least 0 | 20.26 | mV | slow_cold sample 26 | 20.26 | 77.055 | met on the schematic |
| margin of the highest saturated output over vref + 230 mV, worst of the mismatch run at each corner | at least 0 | 34.314 | mV | slow_cold sample 18 | 34.314 | 131.07 | met on the schematic |
| midband gain of the fitted Verilog-A model in the ac testbench's conditions | at least 38.5, at most 41.5 | 40.035 | dB | tt | 40.005 | 40.035 | met on the schematic |

The last five rows are the project's own, four from the design reviews' findings and one that holds the model's own gain to the gain band.
The run's verdict is SIGNOFF OPEN: everything that fails stands in signoff/pending, which CI prints.
Both planted circuit faults were caught in that run (the swapped OTA outputs by the loop testbench, and a doubled C2 by the model's own midband gain, 34.2 dB at slow_cold).
The drawn blocks are signed off alone by signoff/ota.toml (DRC, LVS, the OTA's open-loop gain of at least 60 dB at three corners, and the planted layout fault caught) and signoff/cmfb.toml (DRC, LVS and the CMFB's common-mode transconductance of at least 20 uS), which both ended in SIGNOFF PASS in the CI run of commit 7cb74c3, and whose layouts and circuits have not changed since.
The common-mode excursion over mismatch misses at slow_cold by 0.59 mVpp (5.07 mVpp on the schematic), because the sense cells next to an output lose their gate bias at the bottom of the swing and rectify (Design failures, section Sense cells at the bottom of the swing).
That drift is slow, and the 2 s signal run at slow_cold on the schematic shows the nominal circuit settling at 4.44 mVpp against 2.75 mVpp in the thd testbench's 9.5 ms (Range crossings and the inputs' shift under signal).
The noise testbench now integrates up to 7.2 kHz, where it stopped at 7.08 kHz before, which raised the noise by 0.01 uVrms (Design failures, section Noise integrated short of 7.2 kHz).
The high-pass corner is set by the input pair's net gate current through the feedback pseudo-resistor, so the 1 Hz stretch row stays far out of reach.
At 70 C and 1.08 V, a crossing outside the locked corners, the output stage misses the swing margins by 30.4 mV at the bottom and 2.9 mV at the top on the schematic, which is listed as pending too.

The model's midband gain is within 0.0185 dB of the transistors' at every corner.
`make thd-sweep` sweeps the model's THD and common-mode excursion against amplitude at 100 Hz, 1 kHz and 5 kHz at each corner (doc/thd_sweep.csv), and at 800 mVpp and 1 kHz the model gives 0.070 to 0.113 % against 0.086 to 0.138 % on the transistors (doc/thd_spot_check.csv).

## Artifact recovery

The artifact testbench powers up and releases settle as the startup testbench does, then applies 100 us differential pulses at the electrode sites.
A 2 mV pulse (100 mV at each output) gives the linear decay, from which kagbioamp.artifact fits the high-pass time constant tau.
Pulses of 20 mV and 100 mV with settle low overload the outputs, and we take the time from each pulse's end until both outputs stay within 30 mV of vref, in units of tau, and the common mode's largest distance from vref from 100 us after the pulse.
A last 100 mV pulse is blanked by a 200 us settle pulse with the power-up release's edges, and we take the time from its release until both outputs stay within 30 mV of vref.
Each window after an overload lasts 12 ms (3.6 tau at slow_cold), and an output that has not recovered by its end prints the window as a lower bound, which fails the row.

| Corner | tau (ms) | 20 mV recovery (tau) | 100 mV recovery (tau) | 20 mV common mode (mV) | 100 mV common mode (mV) | blanked recovery (us) | run time (s) |
|---|---|---|---|---|---|---|---|
| tt | 3.26 | 0.006 | 2.17 | 4.1 | 53.5 | 0 | 126 |
| slow_cold | 3.34 | 1.70 | over 3.59 | 37.3 | 199.6 | 0 | 119 |
| fast_hot | 1.63 | 0.011 | 1.22 | 1.9 | 14.7 | 0 | 195 |

The figures are from `signoff sim signoff/kagbioamp.toml artifact --corner C` on commit 7a4a689, with the OTA and the CMFB extracted, against limits of 3 tau, 30 mV and 1000 us.
Blanking keeps both outputs within 3 mV of vref at every corner.
With settle low, both outputs reach the rails during the 100 mV pulse, where the feedback cells lose their bias, and afterwards outp stays 150 mV (tt) to 400 mV (slow_cold) under vref while the common mode follows it down.
The common mode after it misses at tt and slow_cold, its recovery and the common mode after the 20 mV pulse miss at slow_cold, and these rows stand in signoff/pending.

## Running

We need `signoff` (the project's sign-off command), ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, make and python3 with venv.
The layouts are drawn by the machine's KLayout with the kit's PCells.
The Python measurements use numpy, scipy and the klayout module, the plots matplotlib and pillow, and all are tested with pytest, installed from PyPI into build/venv.
The model is compiled by the machine's OpenVAF.

```
make record    # sets up, draws and extracts the layouts, compiles the model, then runs the whole amplifier recording a spike train at tt and prints its figures
make test      # sets up, then runs the Python tests, draws and checks the layouts, and runs signoff on each configuration
```

CI runs `make record` and then `make test` in a clean clone.

`make gds` draws the two layouts into build/gds, `make extracted` extracts them and merges each device's parallel fingers into build/merged, and `make rules` prints our own margins of the latch-up tie distance (LU.b) and the wide-line spacing rules on both layouts.
`make model` compiles the Verilog-A model into build/model, `make thd-sweep` runs the model's THD sweep and its spot check against the transistors (outside CI, about 10 minutes), and `make plots` draws the datasheet's curves into doc/plots from the last `signoff run` and the sweep table.
`make benches CORNER=slow_cold` runs every testbench at one corner while designing (each testbench target, such as `make artifact`, first builds the extracted netlists and the model), and `signoff sim signoff/kagbioamp.toml model --corner tt` fits and checks the model at one corner.
`make crossings` runs each block's shortest testbench at the range crossings beyond the three locked corners, and `make shift` runs the 2 s full-scale signal at slow_cold; both stay outside CI, and doc/crossings.rst records them.
Every testbench seeds its operating point from vdd and vref, and a post step (kagbioamp.runcheck) voids a run whose log shows that ngspice fell back to a transient operating point.
The verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off.

Every package that the specification names (numpy, scipy, pytest, OpenVAF, xschem, KLayout, ngspice) is served on this machine.
The circuits are hand-written SPICE subcircuits, and no xschem schematic is drawn yet.
The IP holds no logic (settle is buffered and delayed by transistor-level inverters), so the logic checks and a logic fault do not apply.
