# kagbioamp

kagbioamp is a fully differential neural-recording amplifier IP on IHP SG13G2 (sg13_lv devices and cap_cmim capacitors).
It amplifies electrode signals by 40 dB from about 11 Hz (20 Hz at the fast, hot corner) to beyond 14 kHz, with under 5 uVrms of input noise, from a 1.08 to 1.32 V supply, with a capacitive-resistive common-mode feedback that runs without any clock.

The electrodes couple through C1 (432 pF a side) into a folded-cascode OTA with a wide PMOS input pair in weak inversion (800 um2 a side at 4 uA).
C2 (4 pF) in parallel with a pseudo-resistor closes the loop, so the midband gain is set by C1/C2 and the pseudo-resistor sets the high-pass corner.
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

The table is spec/table.md of the run of `signoff run signoff/kagbioamp.toml` on commit 5bde191 on 2026-12-25 (signoff 1.6c, 880 s for the rows, 20 min for the three configurations with `make signoff`).
Every row simulates the OTA and the CMFB from their extracted layouts (Magic's extraction with parallel fingers merged, wiring capacitance included) and the feedback network and the bias block from their schematics, with the kit's junction areas and estimated wire loads.
signoff calls that status "on the schematic" while any block stays schematic.
The two model rows judge the Verilog-A model, whose parameters the model testbench fits from block testbenches of the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| spike train recorded from power-up, typical corner | at least 38.5, at most 41.5 | 39.816 | dB | tt | 39.816 | 39.816 | met on the schematic |
| spike train recorded from power-up, every corner | at least 38.5, at most 41.5 | 39.769 | dB | slow_cold | 39.769 | 39.821 | met on the schematic |
| midband differential gain | at least 38.5, at most 41.5 | 39.797 | dB | slow_cold | 39.797 | 39.85 | met on the schematic |
| upper -3 dB frequency | at least 7200 | 14040 | Hz | slow_cold | 14040 | 14310 | met on the schematic |
| input-referred noise, 1 Hz to 7.2 kHz | at most 5 | 4.3841 | uVrms | fast_hot | 3.7407 | 4.3841 | met on the schematic |
| supply current | at most 25 | 18.398 | uA | tt | 18.398 | 18.398 | met on the schematic |
| THD at 800 mVpp differential output, 1 kHz | at most 1 | 0.034797 | % | fast_hot | 0.026362 | 0.034797 | met on the schematic |
| output common-mode excursion at 800 mVpp differential output, 1 kHz | at most 5 | 2.4302 | mVpp | slow_cold | 0.90536 | 2.4302 | met on the schematic |
| output common-mode excursion at 800 mVpp differential output, 1 kHz, worst of the mismatch run at each corner | at most 5 | 3.7933 | mVpp | slow_cold sample 20 | 0.5203 | 3.7933 | met on the schematic |
| CMRR at 1 kHz, worst of the fixed-seed mismatch run at each corner | at least 50 | 89.312 | dB | slow_cold sample 11 | 89.312 | 124.4 | met on the schematic |
| phase margin of the differential loop | at least 50 | 119.89 | deg | fast_hot | 119.89 | 129.3 | met on the schematic |
| phase margin of the common-mode loop | at least 50 | 65.332 | deg | fast_hot | 65.332 | 68.746 | met on the schematic |
| output distance from V_REF 1 ms after settle is released | at most 30 | 5.02 | mV | slow_cold | 1.5029 | 5.02 | met on the schematic |
| output distance from V_REF 1 ms after settle is released, untrimmed, worst of the mismatch run at each corner | at most 30 | 16.718 | mV | slow_cold sample 6 | 0.43087 | 16.718 | met on the schematic |
| midband gain of the Verilog-A model against the transistors | at most 0.3 | 0.0117 | dB | fast_hot | 0.006 | 0.0117 | met on the schematic |
| lower -3 dB frequency at 37 C, typical | at most 1 | 10.488 | Hz | tt temp=37 | 10.488 | 10.488 | missed on the schematic (stretch) |
| input-referred noise, 1 Hz to 7.2 kHz | at most 3.5 | 4.3841 | uVrms | fast_hot | 3.7407 | 4.3841 | missed on the schematic (stretch) |
| recovery within 30 mV of vref after a 20 mV, 100 us differential pulse, settle low, in time constants | at most 3 | 0.0039317 | tau | fast_hot | 0.0020607 | 0.0039317 | met on the schematic |
| recovery within 30 mV of vref after a 100 mV, 100 us differential pulse, settle low, in time constants | at most 3 | 0.97268 | tau | slow_cold | 0.0021836 | 0.97268 | met on the schematic |
| output common mode's largest distance from vref after a 20 mV, 100 us differential pulse, settle low | at most 30 | 8.0843 | mV | slow_cold | 0.45313 | 8.0843 | met on the schematic |
| output common mode's largest distance from vref after a 100 mV, 100 us differential pulse, settle low | at most 30 | 31.011 | mV | slow_cold | 9.676 | 31.011 | missed on the schematic |
| recovery within 30 mV of vref from settle's release, after a 100 mV, 100 us pulse blanked by settle | at most 1000 | 0 | us | tt | 0 | 0 | met on the schematic |
| output common mode against vref at the DC operating point, settle low | at most 30 | 4.1903 | mV | slow_cold | 0.30628 | 4.1903 | met on the schematic |
| larger distance of either output from vref at a plain DC operating point, IP instantiated as x_integrator, settle low | at most 30 | 4.2029 | mV | slow_cold | 0.41995 | 4.2029 | met on the schematic |
| input pair tail's drain-source voltage over its saturation voltage, settle low, worst of the mismatch run at each corner | at least 30 | 47.308 | mV | slow_cold sample 26 | 47.308 | 418.22 | met on the schematic |
| margin of the lowest saturated output under vref - 230 mV, worst of the mismatch run at each corner | at least 0 | 20.564 | mV | slow_cold sample 12 | 20.564 | 78.067 | met on the schematic |
| margin of the highest saturated output over vref + 230 mV, worst of the mismatch run at each corner | at least 0 | 47.884 | mV | slow_cold sample 15 | 47.884 | 148.44 | met on the schematic |
| CMRR at 50 Hz, worst of the mismatch run at each corner | at least 50 | 68.387 | dB | fast_hot sample 4 | 68.387 | 111.7 | met on the schematic |
| PSRR at 1 kHz, differential gain over differential output per volt of vdd ripple, worst of the mismatch run at each corner | at least 50 | 88.381 | dB | slow_cold sample 11 | 88.381 | 141.89 | met on the schematic |
| PSRR at 50 Hz, differential gain over differential output per volt of vdd ripple, worst of the mismatch run at each corner | at least 50 | 88.379 | dB | slow_cold sample 11 | 88.379 | 133.27 | met on the schematic |
| largest current of a feedback or sense cell with one end swept from vss to vdd, over its current a quarter volt from vref | at most 1.5 | 1.2769 |  | fast_hot | 1.0497 | 1.2769 | met on the schematic |
| largest change of a cell's gate bias (m - g) from its quiet value with one end swept from vss to vdd | at most 20 | 58.118 | % | slow_cold | 30.074 | 58.118 | missed on the schematic |
| least margin over saturation of a sense cell device with the outputs at vref -/+ 230 mV, worst of the mismatch run at each corner | at least 50 | -74.815 | mV | slow_cold sample 30 | -74.815 | 76.737 | missed on the schematic |
| midband gain of the fitted Verilog-A model in the ac testbench's conditions | at least 38.5, at most 41.5 | 39.804 | dB | slow_cold | 39.804 | 39.861 | met on the schematic |

The two common-mode excursion rows are met in the thd testbench's 9.5 ms record alone: a longer full-scale record fails at slow_cold, and over the mismatch run at fast_hot too.

The rows after the stretch rows are the project's own: five on stimulation artifacts, four from the design reviews' findings, the operating point of the IP placed as x_integrator in a plain deck, CMRR at 50 Hz and PSRR at 1 kHz and 50 Hz over the mismatch run, three on the pseudo-resistor cells and one that holds the model's own gain to the gain band.
The run's verdict is SIGNOFF OPEN: everything that fails stands in signoff/pending, which CI prints.
Both planted circuit faults were caught in that run (the swapped OTA outputs by the loop testbench, and a doubled C2 by the model's own midband gain).
The drawn blocks are signed off alone by signoff/ota.toml (DRC, LVS, the OTA's open-loop gain of at least 60 dB at three corners, and the planted layout fault caught) and signoff/cmfb.toml (DRC, LVS and the CMFB's common-mode transconductance of at least 20 uS), which both ended in SIGNOFF PASS in the same `make signoff` run.

Every binding row is met at every corner except the common-mode excursion at slow_cold, which fails in a full-scale record longer than the thd testbench's, and both stretch rows stay missed.
Three of the project's own rows are missed, each after three recorded attempts (Design failures):
- a cell's gate bias falls to 42 % of its quiet value at slow_cold with one end at vdd, because its follower has no headroom there and the mirror lets the bias fall so that the current stays bounded (1.28 times its limit at most);
- the sense cells next to an output at vref - 230 mV at slow_cold miss the 50 mV margin over saturation by up to 124.8 mV, because swing, source-gate voltages and saturation voltages need 1.12 V against 1.08 V;
- after an unblanked 100 mV artifact at slow_cold the output common mode moves 31.0 mV off vref, so settle must blank stimulation.
The outputs' common mode moves with the sense network's time constant and settles within the first tens of milliseconds of full-scale signal, so a record of that length shows the miss, not only one of seconds, while the 9.5 ms thd testbench ends before it: the long signal run at slow_cold (8.5 s, outside CI) gives a whole excursion of 5.45 mVpp against the row's 5 mVpp, and with the kit's mismatch such a record also fails at fast_hot in some samples; it is listed as pending (Range crossings).
At 70 C and 1.08 V, a crossing outside the locked corners, the output stage misses the swing margin by 30.4 mV at the bottom on the schematic, which is listed as pending too (Range crossings).
With the kit's mismatch at slow_cold a plain `.op` of the IP in an integrator's deck still falls back to a transient operating point in 5 of 30 seeds on the schematic, so a mismatch run walks settle down instead, which `make integrator-mismatch` checks over 30 seeds at each corner (Design review, Review of the views for the integrator).
Sixteen MOSFETs are longer than the 10 um that the kit's PCells and xschem symbols give as the largest L, so their figures rest on the model's extrapolation; that is pending too.
The high-pass corner is 10.5 Hz at tt and 37 C against the 1 Hz stretch row. It is held up by the input pair's gate shot noise, which grows as the corner falls: with ideal feedback elements 1 Hz costs 5.07 uVrms on the present C1 (Design failures, Low-frequency corner).

The model's midband gain is within 0.0117 dB of the transistors' at every corner.
`make thd-sweep` sweeps the model's THD and common-mode excursion against amplitude at 100 Hz, 1 kHz and 5 kHz at each corner (doc/thd_sweep.csv), and its run on commit 62911fe gives 0.015 to 0.021 % at 800 mVpp and 1 kHz against 0.026 to 0.035 % on the transistors (doc/thd_spot_check.csv).

## Artifact recovery

The artifact testbench powers up and releases settle as the startup testbench does, then applies 100 us differential pulses at the electrode sites.
A 2 mV pulse (100 mV at each output) gives the linear decay, from which kagbioamp.artifact fits the high-pass time constant tau.
Pulses of 20 mV and 100 mV with settle low overload the outputs, and we take the time from each pulse's end until both outputs stay within 30 mV of vref, in units of tau, and the common mode's largest distance from vref from 100 us after the pulse.
A last 100 mV pulse is blanked by a 200 us settle pulse with the power-up release's edges, and we take the time from its release until both outputs stay within 30 mV of vref.
The testbench measures tau by an ac run first and sets the windows from it (1.2 tau for the linear decay, 3.3 tau after each overload, 1.4 ms after the blanked pulse), and an output that has not recovered by a window's end prints the window as a lower bound, which fails the row.
The datasheet gives the figures of each corner (section Stimulation artifacts).

## Using the IP

The IP is the subcircuit kagbioamp in circuits/kagbioamp.sp, with its blocks in fbnet.sp, pseudo.sp, ota.sp, cmfb.sp and bias.sp beside it.
A plain ngspice deck loads the kit's models through the kit's own .spiceinit ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit, in the simulation folder or named by SPICE_USERINIT_DIR, with PDK_ROOT exported and PDK set to ihp-sg13g2), which loads the PSP OSDI, and selects the corner with `.lib cornerMOSlv.lib mos_tt` and `.lib cornerCAP.lib cap_typ`.
It includes the five circuit files and places the IP under any name, such as `x_integrator inp inn outp outn vref ibias settle vdd vss kagbioamp`.
The subcircuit carries its own operating point guesses on its internal nodes, so a plain `.op` reaches the operating point under any instance name (benches/integrator.sp, a row at every corner).
The Verilog-A model is compiled by `make model`, loaded with `pre_osdi` in the deck's .control block, and given one of the committed cards in model/cards, as model/example.sp shows.
The datasheet gives the details (sections Using the IP in a simulation deck and The behavioural model).

## Running

We need `signoff` (the project's sign-off command), ngspice 45 with the kit's OSDI models, xschem and netgen, the IHP SG13G2 kit under $PDK_ROOT, make and python3 with venv.
The layouts are drawn by the machine's KLayout with the kit's PCells.
The Python measurements use numpy, scipy and the klayout module, the plots matplotlib and pillow, and all are tested with pytest, installed from PyPI into build/venv.
The model is compiled by the machine's OpenVAF.

```
make record    # sets up, draws and extracts the layouts, compiles the model, then runs the whole amplifier recording a spike train at tt and prints its figures
make test      # sets up, then runs the Python tests, checks the schematics, draws and checks the layouts, and runs signoff on each configuration
```

CI runs `make record` and then `make test` in a clean clone.

`make gds` draws the two layouts into build/gds, `make extracted` extracts them and merges each device's parallel fingers into build/merged, and `make rules` prints our own margins of the latch-up tie distance (LU.b) and the wide-line spacing rules on both layouts.
`make model` compiles the Verilog-A model into build/model, `make thd-sweep` runs the model's THD sweep and its spot check against the transistors (outside CI, about 10 minutes), and `make plots` draws the datasheet's curves into doc/plots from the last `signoff run` and the sweep table.
`make benches CORNER=slow_cold` runs every testbench at one corner while designing (each testbench target, such as `make artifact`, first builds the extracted netlists and the model), and `signoff sim signoff/kagbioamp.toml model --corner tt` fits and checks the model at one corner.
`make crossings` runs each block's shortest testbench at the range crossings beyond the three locked corners, and `make shift` runs 8.5 s of full-scale signal at slow_cold (about an hour); both stay outside CI, and doc/crossings.rst records them.
`make floor` measures the noise against the lower corner with ideal feedback elements, and `make strings` the feedback strings' mismatch over 30 seeds; doc/failures.rst records both.
`make mains` drives 100 mVpp of 50 Hz common mode into both electrodes at slow_cold, recorded in doc/crossings.rst.
`make integrator-mismatch` runs the integrator's deck with settle walked down over 30 seeds at each corner on the schematic.
`make cards` fits the model at the three corners and writes the committed cards in model/cards, and `make datasheet` writes the datasheet's tables of characteristics from the last `signoff run` (run it on the commit that the run was made from).
The IP's subcircuit carries its own operating point guesses, which the testbenches scale to the corner's vdd, and a post step (kagbioamp.runcheck) voids a run whose log shows that ngspice fell back to a transient operating point.
The verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off.

Every package that the specification names (numpy, scipy, pytest, OpenVAF, xschem, KLayout, ngspice) is served on this machine.
The circuits are hand-written SPICE subcircuits, which stay the source of truth, and xschem/ holds a schematic and a symbol for each of them, for the testbench front end (frontend) and for the electrode model, drawn with the kit's sg13_lv and cap_cmim symbols.
To open them, start xschem in that folder (`cd xschem && xschem kagbioamp.sch`), whose xschemrc loads the kit's and adds the folder to the library path.
`make views` netlists every schematic with xschem and compares it with the SPICE subcircuit of the same name in netgen, including each device's w, l and ng and each capacitor's size or value, and it fails on anything but a unique match.
The IP holds no logic (settle is buffered and delayed by transistor-level inverters), so the logic checks and a logic fault do not apply.
