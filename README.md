# kagbioamp

kagbioamp is a fully differential neural-recording amplifier IP on IHP SG13G2 (sg13_lv devices and cap_cmim capacitors).
It amplifies electrode signals by 40 dB from about 45 Hz to beyond 12 kHz, from a 1.08 to 1.32 V supply, with a capacitive-resistive common-mode feedback that runs without any clock.

The electrodes couple through C1 (216 pF a side) into a folded-cascode OTA with a PMOS input pair in weak inversion.
C2 (2 pF) in parallel with a pseudo-resistor closes the loop, so the midband gain is set by C1/C2 and the pseudo-resistor sets the high-pass corner.
Two 1 pF capacitors with pseudo-resistors beside them average the outputs onto a sense node, and a small NMOS error pair holds that node at vref through the OTA's controlled top sources.
Every pseudo-resistor is a series string of four cells whose current is odd in the voltage across them, so the output signal pumps no charge into the sense node and the output common mode stays at vref.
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
 settle: gates across every R and from xp, xn to vref        bias: ibias (1 uA) --> vbp vbn vcp vcn, pseudo-resistor bias
```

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
| pseudo-resistor cell, shared by the feedback network and the CMFB | circuits/pseudo.sp | 2 nA a cell |
| folded-cascode OTA | circuits/ota.sp | 7 uA |
| CMFB | circuits/cmfb.sp | 2 uA |
| bias | circuits/bias.sp | 3 uA with ibias |
| top level | circuits/kagbioamp.sp | 12.8 uA at tt |

## Results

The table is spec/table.md of the run of `signoff run signoff/kagbioamp.toml` made on 2026-12-24 (signoff 1.6c).
Every figure comes from the schematic, simulated with the kit's junction areas and estimated wire loads.
No block is drawn yet.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| spike train recorded from power-up, typical corner | 38.5 to 41.5 | 39.902 | dB | tt | met |
| spike train recorded from power-up, every corner | 38.5 to 41.5 | 39.873 | dB | slow_cold | met |
| midband differential gain | 38.5 to 41.5 | 39.909 | dB | slow_cold | met |
| upper -3 dB frequency | at least 7200 | 12607 | Hz | fast_hot | met |
| input-referred noise, 1 Hz to 7.2 kHz | at most 5 | 9.0884 | uVrms | tt | missed |
| supply current | at most 25 | 12.779 | uA | tt | met |
| THD at 800 mVpp differential output, 1 kHz | at most 1 | 0.13438 | % | fast_hot | met |
| output common-mode excursion at 800 mVpp, 1 kHz | at most 5 | 3.5113 | mVpp | slow_cold | met |
| CMRR at 1 kHz, worst of the fixed-seed mismatch run | at least 50 | 70.214 | dB | tt sample 16 | met |
| phase margin of the differential loop | at least 50 | 102.61 | deg | fast_hot | met |
| phase margin of the common-mode loop | at least 50 | 83.552 | deg | fast_hot | met |
| output distance from vref 1 ms after release | at most 30 | 10.515 | mV | fast_hot | met |
| the same, worst of the mismatch run | at most 30 | 11.381 | mV | tt sample 11 | met |
| midband gain of the Verilog-A model against the transistors | at most 0.3 |  | dB |  | not measured |
| lower -3 dB frequency at 37 C, typical (stretch) | at most 1 | 44.485 | Hz | tt | missed |
| input-referred noise, 1 Hz to 7.2 kHz (stretch) | at most 3.5 | 9.0884 | uVrms | tt | missed |
| output common mode against vref at the DC operating point | at most 30 | 11.265 | mV | fast_hot | met |
| DC drop from outn to xp across the pseudo-resistor | at most 50 | 28.408 | mV | slow_cold | met |

The last two rows are the project's own, from the design review's findings.
The run's verdict is SIGNOFF OPEN: everything that fails stands in signoff/pending, which CI prints.
The noise row misses because flicker noise of the sinks, the input pair and the top sources dominates, and the noise testbench prints each device's share.
The high-pass corner is held near 45 Hz by the input pair's gate current (about 20 to 47 pA), which must pass the pseudo-resistor with under 50 mV of drop.
The same gate current makes the feedback pseudo-resistors carry a DC offset, so a full-scale 1 kHz output moves the OTA inputs' DC level by an estimated 15 to 26 mV over a fraction of a second (rect_shift_mv of the fbnet testbench, run by `make fbnet`).
The input_drop row counts only the quiet drop, and the transient testbenches are too short to show this shift.
The Verilog-A model, the OTA and CMFB layouts, the layout-level figures and two of the planted faults are not built yet and are listed there too.

## Running

We need `signoff` (the project's sign-off command), ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, make and python3 with venv.
The Python measurements use numpy and scipy and are tested with pytest, all from PyPI into build/venv.

```
make record    # sets up, then runs the whole amplifier recording a spike train at tt and prints its figures
make test      # sets up, then runs the Python tests and signoff run, as CI does
```

`make benches CORNER=slow_cold` runs every testbench at one corner while designing.
The verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off.

Every package that the specification names (numpy, scipy, pytest, OpenVAF, xschem, KLayout, ngspice) is served on this machine.
The circuits are hand-written SPICE subcircuits, and no xschem schematic is drawn yet.
The IP holds no logic (settle is buffered and delayed by transistor-level inverters), so the logic checks and a logic fault do not apply.
