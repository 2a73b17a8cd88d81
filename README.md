# kagbioamp

kagbioamp is a fully differential neural-recording amplifier IP on IHP SG13G2 (sg13_lv devices and cap_cmim capacitors).
It amplifies electrode signals by 40 dB from about 46 Hz (90 Hz at the fast, hot corner) to beyond 20 kHz, with under 5 uVrms of input noise, from a 1.08 to 1.32 V supply, with a capacitive-resistive common-mode feedback that runs without any clock.

The electrodes couple through C1 (216 pF a side) into a folded-cascode OTA with a wide PMOS input pair in weak inversion (800 um2 a side at 4 uA).
C2 (2 pF) in parallel with a pseudo-resistor closes the loop, so the midband gain is set by C1/C2 and the pseudo-resistor sets the high-pass corner.
Two 2 pF capacitors with pseudo-resistors beside them average the outputs onto a sense node, and a small NMOS error pair holds that node at vref through the OTA's controlled top sources.
Every pseudo-resistor is a series string of cells whose current is odd in the voltage across them (four in the feedback network, eight of a low-leakage kind in the sense network), so the output signal pumps almost no charge into the sense node and the output common mode stays at vref.
Each cell's gate bias follows its middle node through a follower whose current a mirror splits, so a cell with an end near a rail conducts less than its limit, never more.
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
| pseudo-resistor cells of the feedback network and of the CMFB sense strings | circuits/pseudo.sp | 4 nA a cell |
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

The table is spec/table.md of the run of `signoff run signoff/kagbioamp.toml` on commit e2e248f on 2026-12-25 (signoff 1.6c, 1197 s for the rows, 21 min for the three configurations with `make signoff`).
Every row simulates the OTA and the CMFB from their extracted layouts (Magic's extraction with parallel fingers merged, wiring capacitance included) and the feedback network and the bias block from their schematics, with the kit's junction areas and estimated wire loads.
signoff calls that status "on the schematic" while any block stays schematic.
The two model rows judge the Verilog-A model, whose parameters the model testbench fits from block testbenches of the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| spike train recorded from power-up, typical corner | at least 38.5, at most 41.5 | 40.01 | dB | tt | 40.01 | 40.01 | met on the schematic |
| spike train recorded from power-up, every corner | at least 38.5, at most 41.5 | 39.972 | dB | fast_hot | 39.972 | 40.01 | met on the schematic |
| midband differential gain | at least 38.5, at most 41.5 | 40.029 | dB | tt | 39.996 | 40.029 | met on the schematic |
| upper -3 dB frequency | at least 7200 | 20607 | Hz | fast_hot | 20607 | 21043 | met on the schematic |
| input-referred noise, 1 Hz to 7.2 kHz | at most 5 | 4.1288 | uVrms | fast_hot | 3.4769 | 4.1288 | met on the schematic |
| supply current | at most 25 | 18.398 | uA | tt | 18.398 | 18.398 | met on the schematic |
| THD at 800 mVpp differential output, 1 kHz | at most 1 | 0.12969 | % | fast_hot | 0.08152 | 0.12969 | met on the schematic |
| output common-mode excursion at 800 mVpp differential output, 1 kHz | at most 5 | 2.6663 | mVpp | slow_cold | 0.90018 | 2.6663 | met on the schematic |
| output common-mode excursion at 800 mVpp differential output, 1 kHz, worst of the mismatch run at each corner | at most 5 | 3.345 | mVpp | slow_cold sample 8 | 0.20301 | 3.345 | met on the schematic |
| CMRR at 1 kHz, worst of the fixed-seed mismatch run at each corner | at least 50 | 72.425 | dB | fast_hot sample 16 | 72.425 | 106.62 | met on the schematic |
| phase margin of the differential loop | at least 50 | 109.98 | deg | fast_hot | 109.98 | 115.95 | met on the schematic |
| phase margin of the common-mode loop | at least 50 | 55.776 | deg | fast_hot | 55.776 | 58.238 | met on the schematic |
| output distance from V_REF 1 ms after settle is released | at most 30 | 4.6587 | mV | slow_cold | 1.5327 | 4.6587 | met on the schematic |
| output distance from V_REF 1 ms after settle is released, untrimmed, worst of the mismatch run at each corner | at most 30 | 12.752 | mV | slow_cold sample 14 | 0.032942 | 12.752 | met on the schematic |
| midband gain of the Verilog-A model against the transistors | at most 0.3 | 0.0168 | dB | fast_hot | 0.005 | 0.0168 | met on the schematic |
| lower -3 dB frequency at 37 C, typical | at most 1 | 44.703 | Hz | tt temp=37 | 44.703 | 44.703 | missed on the schematic (stretch) |
| input-referred noise, 1 Hz to 7.2 kHz | at most 3.5 | 4.1288 | uVrms | fast_hot | 3.4769 | 4.1288 | missed on the schematic (stretch) |
| output common mode against vref at the DC operating point, settle low | at most 30 | 3.6155 | mV | slow_cold | 0.059797 | 3.6155 | met on the schematic |
| input pair tail's drain-source voltage over its saturation voltage, settle low, worst of the mismatch run at each corner | at least 30 | 76.3 | mV | slow_cold sample 15 | 76.3 | 402.18 | met on the schematic |
| margin of the lowest saturated output under vref - 230 mV, worst of the mismatch run at each corner | at least 0 | 20.345 | mV | slow_cold sample 9 | 20.345 | 79.326 | met on the schematic |
| margin of the highest saturated output over vref + 230 mV, worst of the mismatch run at each corner | at least 0 | 47.411 | mV | slow_cold sample 30 | 47.411 | 148.15 | met on the schematic |
| largest current of a feedback or sense cell with one end swept from vss to vdd, over its current a quarter volt from vref | at most 1.5 | 1.2769 |  | fast_hot | 1.0293 | 1.2769 | met on the schematic |
| largest change of a cell's gate bias (m - g) from its quiet value with one end swept from vss to vdd | at most 20 | 63.9 | % | slow_cold | 9.9978 | 63.9 | missed on the schematic |
| least margin over saturation of a sense cell device with the outputs at vref -/+ 230 mV, worst of the mismatch run at each corner | at least 50 | -74.537 | mV | slow_cold sample 20 | -74.537 | 60.641 | missed on the schematic |
| midband gain of the fitted Verilog-A model in the ac testbench's conditions | at least 38.5, at most 41.5 | 40.034 | dB | tt | 40.004 | 40.034 | met on the schematic |
| recovery within 30 mV of vref after a 20 mV, 100 us differential pulse, settle low, in time constants | at most 3 | 0.010861 | tau | fast_hot | 0.0058852 | 0.010861 | met on the schematic |
| recovery within 30 mV of vref after a 100 mV, 100 us differential pulse, settle low, in time constants | at most 3 | 2.4875 | tau | slow_cold | 0.0063256 | 2.4875 | met on the schematic |
| output common mode's largest distance from vref after a 20 mV, 100 us differential pulse, settle low | at most 30 | 9.1485 | mV | slow_cold | 0.53463 | 9.1485 | met on the schematic |
| output common mode's largest distance from vref after a 100 mV, 100 us differential pulse, settle low | at most 30 | 34.667 | mV | slow_cold | 12.925 | 34.667 | missed on the schematic |
| recovery within 30 mV of vref from settle's release, after a 100 mV, 100 us pulse blanked by settle | at most 1000 | 0 | us | tt | 0 | 0 | met on the schematic |

The rows after the stretch rows are the project's own: four from the design reviews' findings, one that holds the model's own gain to the gain band, three on the pseudo-resistor cells and five on stimulation artifacts.
The run's verdict is SIGNOFF OPEN: everything that fails stands in signoff/pending, which CI prints.
Both planted circuit faults were caught in that run (the swapped OTA outputs by the loop testbench, and a doubled C2 by the model's own midband gain).
The drawn blocks are signed off alone by signoff/ota.toml (DRC, LVS, the OTA's open-loop gain of at least 60 dB at three corners, and the planted layout fault caught) and signoff/cmfb.toml (DRC, LVS and the CMFB's common-mode transconductance of at least 20 uS), which both ended in SIGNOFF PASS in the same `make signoff` run.

Every binding row of the specification is met at every corner and over the mismatch runs, and both stretch rows stay missed.
Three of the project's own rows are missed, each after three recorded attempts (Design failures):
- a cell's gate bias falls to 36 % of its quiet value at slow_cold with one end at vdd, because its follower has no headroom there and the mirror lets the bias fall so that the current stays bounded (1.28 times its limit at most);
- the sense cells next to an output at vref - 230 mV at slow_cold miss the 50 mV margin over saturation by up to 124.5 mV, because swing, source-gate voltages and saturation voltages need 1.12 V against 1.08 V;
- after an unblanked 100 mV artifact at slow_cold the output common mode moves 34.7 mV off vref, so settle must blank stimulation.
At 70 C and 1.08 V, a crossing outside the locked corners, the output stage misses the swing margin by 30.4 mV at the bottom on the schematic, which is listed as pending too (Range crossings).
The high-pass corner is set by the input pair's net gate current through the feedback pseudo-resistor, so the 1 Hz stretch row stays far out of reach.

The model's midband gain is within 0.0168 dB of the transistors' at every corner.
`make thd-sweep` sweeps the model's THD and common-mode excursion against amplitude at 100 Hz, 1 kHz and 5 kHz at each corner (doc/thd_sweep.csv), and its run on commit 8723f44 gives 0.065 to 0.111 % at 800 mVpp and 1 kHz against 0.082 to 0.130 % on the transistors (doc/thd_spot_check.csv).

## Artifact recovery

The artifact testbench powers up and releases settle as the startup testbench does, then applies 100 us differential pulses at the electrode sites.
A 2 mV pulse (100 mV at each output) gives the linear decay, from which kagbioamp.artifact fits the high-pass time constant tau.
Pulses of 20 mV and 100 mV with settle low overload the outputs, and we take the time from each pulse's end until both outputs stay within 30 mV of vref, in units of tau, and the common mode's largest distance from vref from 100 us after the pulse.
A last 100 mV pulse is blanked by a 200 us settle pulse with the power-up release's edges, and we take the time from its release until both outputs stay within 30 mV of vref.
Each window after an overload lasts 12 ms (3.5 tau at tt, the slowest corner), and an output that has not recovered by its end prints the window as a lower bound, which fails the row.
The datasheet gives the figures of each corner (section Stimulation artifacts).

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
