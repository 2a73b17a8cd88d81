kagbioamp datasheet
===================

kagbioamp is a fully differential amplifier for extracellular neural recording on IHP SG13G2.
It gives 40 dB from a high-pass corner near 11 Hz (20 Hz at the fast, hot corner) to an upper corner above 14 kHz, with about 4.0 uVrms of input-referred noise from 1 Hz to 7.2 kHz, and it draws 18.4 uA from a 1.08 to 1.32 V supply.
The output common mode is held at vref by a capacitive-resistive common-mode feedback that needs no clock.

How it works
------------

Each electrode couples through C1 (432 pF, 54 cmim units of 73 x 73 um) into one input of a folded-cascode OTA.
C2 (4 pF, two cmim units of 36.5 x 36.5 um) from the opposite output closes the loop, so the midband gain is C1/C2 less the loss of the OTA's finite loop gain and of the electrode's 10 nF.
A pseudo-resistor across each C2 carries the OTA's input gate current and sets the high-pass corner.
It is a string of four cells whose current is odd in the voltage across it and limits near 64 pA at tt (67 pA at slow_cold, 119 pA at fast_hot), about 3.7 GOhm at tt for small signals.
The pair's gate current flows through it and sets a DC drop of 44 to 49 mV from each output to the opposite input.
C1 is twice what the gain alone needs, because the pair's gate shot noise, referred to the input as i_n / (2 pi f C1), sets how low the corner can go for the noise figure.
Each cell's gate follows its middle node through a source follower, and the follower's current is mirrored into the cell's gate bias, so a cell with an end near a rail conducts less than its limit, never more.

The OTA's input pair is a PMOS pair of 800 um2 a side in weak inversion at 4 uA, which keeps its flicker noise low.
The common-mode feedback averages the outputs onto a sense node through two 2 pF capacitors with pseudo-resistors of eight cells across them, and an NMOS error pair compares that node with vref.
Its output (cmc) drives the controlled part of the OTA's top current sources.

The settle pin resets the amplifier.
While it is high, xp and xn are tied to vref and every pseudo-resistor is shorted.
On its falling edge the vref gates and the sense gates open first, so the OTA runs as a unity follower and C1 stores its offset, and the C2 gates open about 80 us later (Settle pin).

Ports and operating conditions
------------------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - electrode inputs, coupled through C1; the electrode's double layer gives the DC path
   * - outp, outn
     - output
     - differential output, common mode at vref, for loads of up to 2 pF each
   * - vref
     - input
     - reference at 0.45 vdd, from a source of up to 1 kOhm
   * - ibias
     - input
     - 1 uA reference current into the IP, which sinks it at about 0.34 V
   * - settle
     - input
     - active high, CMOS levels; releases the amplifier on its falling edge
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.08 V to 1.32 V
   * - temperature
     - 0 to 70 C
   * - vref
     - 0.45 vdd (0.486, 0.54 and 0.594 V at the three corners)
   * - ibias
     - 1 uA
   * - electrode
     - 10 kOhm in series with 10 nF, 10 MOhm across the 10 nF
   * - load
     - 2 pF on each output

Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and fast_hot (ff, 1.32 V, 70 C, passives bcs).

Using the IP in a simulation deck
---------------------------------

The IP is the subcircuit kagbioamp in circuits/kagbioamp.sp, and its blocks are in fbnet.sp (which includes pseudo.sp), ota.sp, cmfb.sp and bias.sp beside it.
A plain ngspice deck loads the kit's models as the kit's own ngspice set-up does:

- The kit's .spiceinit ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit) goes in the simulation folder, or its folder is named by SPICE_USERINIT_DIR. It loads the PSP model and the kit's other OSDI libraries (psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi and mosvar.osdi) and adds the models folder to ngspice's source path. It builds those paths from PDK_ROOT and PDK, so both must be exported, with PDK set to ihp-sg13g2.
- The deck selects the corner with ``.lib cornerMOSlv.lib mos_tt`` and ``.lib cornerCAP.lib cap_typ`` (mos_ss or mos_ff, and cap_wcs or cap_bcs, at the other corners, and the sections ending in _mismatch for the kit's mismatch).
- It includes the five circuit files and places the IP under any name, for example ``x_integrator inp inn outp outn vref ibias settle vdd vss kagbioamp``.

The subcircuit carries its own operating point guesses (.nodeset) on its internal nodes, and ngspice prefixes them with the instance's name, so a plain ``.op`` finds the operating point under any name and needs nothing else of ours.
The guesses scale with the subcircuit's parameter vsupply, whose default of 1.14 V suits the whole supply range, and the project's testbenches set it to the corner's vdd.
Keep the default in a deck of your own. With vsupply set to vdd, a plain ``.op`` fell back to a transient operating point at ss, 1.32 V and 0 C, and both outputs were far from vref.
The integrator testbench (benches/integrator.sp) places the IP as x_integrator with only the kit's models and the subcircuits and runs a plain ``.op`` at every corner. The row it feeds holds both outputs within 30 mV of vref.
With the kit's mismatch at slow_cold a plain ``.op`` still fell back to a transient operating point in 5 of 30 seeds of the schematic, and ngspice's fallback stops short of the DC solution (Design review, Review of the views for the integrator).
For a mismatch run, settle is therefore walked down with ``dc vsettle 1.0 0 -0.002``, each point starting from the last, and the last point (settle at 0 V) is the operating point, as benches/integrator_mismatch.sp does.
``make integrator-mismatch`` on c1cee8c ran it on the schematic with 30 seeds at each corner: none of the 90 runs fell back, and both outputs were within 9.9, 17.1 and 10.5 mV of vref at tt, slow_cold and fast_hot.
Steps of 10 mV still fell back in 3 of the 30 seeds at slow_cold, and any run should still check its log for "Transient op started", as the project's testbenches do.

xschem/ holds a symbol and a schematic for the IP and for each of its blocks and cells, drawn with the kit's symbols, and ``make views`` checks each against the SPICE.
The symbol kagbioamp.sym carries vsupply as well.

Driving vref, ibias and settle
------------------------------

- vref sets the output common mode and the inputs' operating point. The pair's gates sit at vref, and the pair needs 0.36 V of source-gate voltage at slow_cold, so vref must follow 0.45 vdd and not mid-supply. The IP draws only gate currents from vref (pA), and the testbenches feed it through 1 kOhm.
- Mains common mode reaches the inputs almost whole, since C1 is far larger than C2. At slow_cold 100 mVpp of 50 Hz common mode at both electrodes leaves the OTA's tail only 8.9 mV over saturation at the peaks (``make mains`` on the schematic of 62911fe), so larger mains pick-up must be kept off the electrodes. The input impedance (15.4 MOhm differential at 50 Hz at tt, section Offset, input impedance and supply rejection) also turns an imbalance of the electrodes' own impedance into differential signal, which the system budget must carry.
- ibias is a 1 uA current into the pin. Every bias of the OTA, the common-mode feedback, the pseudo-resistors and the release delay is mirrored from it, so its tolerance moves the supply current and the pseudo-resistors' current with it.
- settle must be high while the supply ramps, and it is released with a single falling edge (Settle pin).
- settle must blank every stimulation pulse: raise it before the pulse reaches the electrodes and release it after the pulse ends. The amplifier then recovers with the release's own settling, while an unblanked 100 mV pulse leaves the output common mode up to 31 mV off vref for several ms (Stimulation artifacts).

Settle pin
----------

settle is a CMOS input, active high, buffered inside the IP by two long-channel inverters whose outputs (early and earlyb) drive the vref and sense gates.
Its rising edge closes every settle gate and discharges the release delay.
Its falling edge releases the amplifier in two steps: the vref and sense gates open at once, the OTA then runs as a unity follower while C1 stores its offset, and the C2 gates across the feedback pseudo-resistors open when a current of a tenth of idly has charged a 4 pF cmim to the first inverter's threshold.

The startup testbench ramps the supply from 0 V over 20 us with settle high, and releases settle at 100 us through 1 kOhm with a 1 us edge.
Its figures below are from the run named under Electrical characteristics, each time from settle's falling edge at half the supply.

.. list-table::
   :header-rows: 1

   * - Event after settle falls
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - vref and sense gates open
     - 0.12
     - 0.12
     - 0.12
     - us
   * - C2 gates open
     - 80.1
     - 82.6
     - 76.4
     - us
   * - output distance from vref 1 ms after release
     - 1.50
     - 5.02
     - 1.64
     - mV

Over the 30 mismatch samples at each corner the C2 gates open 70.7 to 89.2 us after the edge, and the outputs are within 16.72 mV of vref 1 ms after it (the characteristics' table, Stability and release).
A record must not start before the C2 gates have opened, 0.1 ms after the release.
To blank a stimulation pulse, the artifact testbench raises settle 50 us before the pulse and releases it 100 us after its end, and the outputs then stay within 30 mV of vref from the release on (recovery 0 us at every corner).

Electrical characteristics
--------------------------

Unless the section says model, every figure is from the transistors, with the OTA and the common-mode feedback simulated from their extracted layouts (Magic's extraction, parallel fingers merged, wiring capacitance included) and the feedback network and bias block from their schematics, which signoff calls "on the schematic".
The tables are written by ``make datasheet`` from one run of ``signoff run signoff/kagbioamp.toml``, named above them.
A parameter with a limit is a row of that run, and its status is signoff's, while a figure with no limit is printed by the same run's testbenches.
Min and Max are taken over the corners and samples given, and Typ is the nominal figure at tt.
Worst at names the corner, and the sample for a mismatch run, of the figure nearest its limit (for a band, furthest from its centre).
The limits marked stretch are the specification's stretch rows.
The limits of the tail's and swing margins, the integrator's operating point, CMRR at 50 Hz, PSRR, the artifacts, the cells and the model's own gain are the project's own, and the others are the specification's.

.. characteristics begin

.. The text up to the end marker is generated by make datasheet (python3 -m kagbioamp.datasheet).
   Do not edit it.

The tables are from the signoff run of commit 5bde191 on 2026-12-25 (make signoff, 880 s for the rows).

.. list-table:: Signal path
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Samples
     - Worst at
     - Status
   * - midband gain at 1 kHz
     - 38.5 to 41.5
     - 39.797
     - 39.845
     - 39.850
     - dB
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - spike train recorded from power-up
     - 38.5 to 41.5
     - 39.769
     - 39.816
     - 39.821
     - dB
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - upper -3 dB frequency
     - at least 7200
     - 14040
     - 14310
     - 14310
     - Hz
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - lower -3 dB frequency
     - none
     - 10.74
     - 10.74
     - 19.83
     - Hz
     - tt, slow_cold, fast_hot
     - nominal
     -
     -
   * - lower -3 dB frequency at tt and 37 C
     - at most 1 (stretch)
     - 10.49
     - 10.49
     - 10.49
     - Hz
     - tt (37 C)
     - nominal
     - tt
     - missed on the schematic (stretch)
   * - input-referred noise, 1 Hz to 7.2 kHz, electrode noiseless
     - at most 5
     - 3.74
     - 4.02
     - 4.38
     - uVrms
     - tt, slow_cold, fast_hot
     - nominal
     - fast_hot
     - met on the schematic
   * - the same against the stretch limit
     - at most 3.5 (stretch)
     - 3.74
     - 4.02
     - 4.38
     - uVrms
     - tt, slow_cold, fast_hot
     - nominal
     - fast_hot
     - missed on the schematic (stretch)
   * - the same with the electrode's thermal noise
     - none
     - 4.01
     - 4.30
     - 4.67
     - uVrms
     - tt, slow_cold, fast_hot
     - nominal
     -
     -
   * - THD at 800 mVpp differential output, 1 kHz
     - at most 1
     - 0.026
     - 0.027
     - 0.035
     - %
     - tt, slow_cold, fast_hot
     - nominal
     - fast_hot
     - met on the schematic
   * - output common-mode excursion at that signal
     - at most 5
     - 0.91
     - 0.91
     - 2.43
     - mVpp
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - the same over the mismatch run
     - at most 5
     - 0.52
     -
     - 3.79
     - mVpp
     - tt, slow_cold, fast_hot
     - 30 a corner
     - slow_cold sample 20
     - met on the schematic
   * - input impedance at the pins, differential, 50 Hz
     - none
     - 14.07
     - 15.45
     - 17.12
     - MOhm
     - tt, slow_cold, fast_hot
     - nominal
     -
     -
   * - input impedance at the pins, differential, 1 kHz
     - none
     - 0.706
     - 0.775
     - 0.863
     - MOhm
     - tt, slow_cold, fast_hot
     - nominal
     -
     -
   * - the same as a series capacitance, 1 kHz
     - none
     - 184.6
     - 205.6
     - 225.8
     - pF
     - tt, slow_cold, fast_hot
     - nominal
     -
     -

.. list-table:: Rejection
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Samples
     - Worst at
     - Status
   * - CMRR at 1 kHz
     - at least 50
     - 89.3
     -
     - 124.4
     - dB
     - tt, slow_cold, fast_hot
     - 30 a corner
     - slow_cold sample 11
     - met on the schematic
   * - CMRR at 50 Hz
     - at least 50
     - 68.4
     -
     - 111.7
     - dB
     - tt, slow_cold, fast_hot
     - 30 a corner
     - fast_hot sample 4
     - met on the schematic
   * - PSRR at 1 kHz
     - at least 50
     - 88.4
     -
     - 141.9
     - dB
     - tt, slow_cold, fast_hot
     - 30 a corner
     - slow_cold sample 11
     - met on the schematic
   * - PSRR at 50 Hz
     - at least 50
     - 88.4
     -
     - 133.3
     - dB
     - tt, slow_cold, fast_hot
     - 30 a corner
     - slow_cold sample 11
     - met on the schematic
   * - output common mode per volt of vdd ripple, 1 kHz
     - none
     - 3.1
     -
     - 37.2
     - mV/V
     - tt, slow_cold, fast_hot
     - 30 a corner
     -
     -
   * - output common mode per volt of vdd ripple, 50 Hz
     - none
     - 2.5
     -
     - 37.3
     - mV/V
     - tt, slow_cold, fast_hot
     - 30 a corner
     -
     -

.. list-table:: Operating point and supply
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Samples
     - Worst at
     - Status
   * - supply current, ibias included
     - at most 25
     - 18.40
     - 18.40
     - 18.40
     - uA
     - tt
     - nominal
     - tt
     - met on the schematic
   * - supply current at each corner
     - none
     - 18.25
     - 18.40
     - 18.75
     - uA
     - tt, slow_cold, fast_hot
     - nominal
     -
     -
   * - output common mode against vref, settle low
     - at most 30
     - 0.31
     - 0.31
     - 4.19
     - mV
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - either output against vref, plain operating point, instance x_integrator
     - at most 30
     - 0.42
     - 0.42
     - 4.20
     - mV
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - OTA input offset (xn - xp), magnitude, settle low
     - none
     - 0.010
     -
     - 0.469
     - mV
     - tt, slow_cold, fast_hot
     - 30 a corner
     -
     -
   * - differential output offset, magnitude, settle low
     - none
     - 0.02
     -
     - 7.19
     - mV
     - tt, slow_cold, fast_hot
     - 30 a corner
     -
     -
   * - input pair tail's margin over saturation
     - at least 30
     - 47.3
     -
     - 418.2
     - mV
     - tt, slow_cold, fast_hot
     - 30 a corner
     - slow_cold sample 26
     - met on the schematic
   * - lowest saturated output under vref - 230 mV
     - at least 0
     - 20.6
     -
     - 78.1
     - mV
     - tt, slow_cold, fast_hot
     - 30 a corner
     - slow_cold sample 12
     - met on the schematic
   * - highest saturated output over vref + 230 mV
     - at least 0
     - 47.9
     -
     - 148.4
     - mV
     - tt, slow_cold, fast_hot
     - 30 a corner
     - slow_cold sample 15
     - met on the schematic

.. list-table:: Stability and release
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Samples
     - Worst at
     - Status
   * - phase margin, differential loop
     - at least 50
     - 119.9
     - 124.9
     - 129.3
     - deg
     - tt, slow_cold, fast_hot
     - nominal
     - fast_hot
     - met on the schematic
   * - phase margin, common-mode loop
     - at least 50
     - 65.3
     - 66.4
     - 68.7
     - deg
     - tt, slow_cold, fast_hot
     - nominal
     - fast_hot
     - met on the schematic
   * - vref and sense gates open after settle falls
     - none
     - 0.12
     - 0.12
     - 0.12
     - us
     - tt, slow_cold, fast_hot
     - nominal
     -
     -
   * - C2 gates open after settle falls
     - none
     - 76.4
     - 80.1
     - 82.6
     - us
     - tt, slow_cold, fast_hot
     - nominal
     -
     -
   * - the same over the mismatch run
     - none
     - 70.7
     -
     - 89.2
     - us
     - tt, slow_cold, fast_hot
     - 30 a corner
     -
     -
   * - output distance from vref 1 ms after release
     - at most 30
     - 1.50
     - 1.50
     - 5.02
     - mV
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - the same over the mismatch run
     - at most 30
     - 0.43
     -
     - 16.72
     - mV
     - tt, slow_cold, fast_hot
     - 30 a corner
     - slow_cold sample 6
     - met on the schematic

.. list-table:: Stimulation artifacts
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Samples
     - Worst at
     - Status
   * - recovery after a 20 mV, 100 us pulse, settle low
     - at most 3
     - 0.002
     - 0.002
     - 0.004
     - tau
     - tt, slow_cold, fast_hot
     - nominal
     - fast_hot
     - met on the schematic
   * - recovery after a 100 mV, 100 us pulse, settle low
     - at most 3
     - 0.002
     - 0.002
     - 0.973
     - tau
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - common mode's largest distance from vref after 20 mV
     - at most 30
     - 0.5
     - 0.5
     - 8.1
     - mV
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - common mode's largest distance from vref after 100 mV
     - at most 30
     - 9.7
     - 9.7
     - 31.0
     - mV
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - missed on the schematic
   * - recovery from the release after a blanked 100 mV pulse
     - at most 1000
     - 0
     - 0
     - 0
     - us
     - tt, slow_cold, fast_hot
     - nominal
     - tt
     - met on the schematic

.. list-table:: Pseudo-resistor cells
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Samples
     - Worst at
     - Status
   * - largest cell current over its current 0.25 V from vref
     - at most 1.5
     - 1.05
     - 1.09
     - 1.28
     -
     - tt, slow_cold, fast_hot
     - nominal
     - fast_hot
     - met on the schematic
   * - largest change of a cell's gate bias
     - at most 20
     - 30.1
     - 54.0
     - 58.1
     - %
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - missed on the schematic
   * - least sense cell margin over saturation at vref -/+ 230 mV
     - at least 50
     - -74.8
     -
     - 76.7
     - mV
     - tt, slow_cold, fast_hot
     - 30 a corner
     - slow_cold sample 30
     - missed on the schematic

.. list-table:: Behavioural model
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Samples
     - Worst at
     - Status
   * - model gain against the transistors'
     - at most 0.3
     - 0.0060
     - 0.0060
     - 0.0117
     - dB
     - tt, slow_cold, fast_hot
     - nominal
     - fast_hot
     - met on the schematic
   * - midband gain of the model
     - 38.5 to 41.5
     - 39.804
     - 39.851
     - 39.861
     - dB
     - tt, slow_cold, fast_hot
     - nominal
     - slow_cold
     - met on the schematic
   * - lower -3 dB frequency of the model
     - none
     - 8.67
     - 8.67
     - 16.13
     - Hz
     - tt, slow_cold, fast_hot
     - nominal
     -
     -
   * - input-referred noise of the model
     - none
     - 3.74
     - 3.94
     - 4.13
     - uVrms
     - tt, slow_cold, fast_hot
     - nominal
     -
     -

.. characteristics end

The two common-mode excursion rows (nominal, and the worst of the mismatch run) are met in the thd testbench's 9.5 ms record alone: a longer full-scale record fails at slow_cold, and over the mismatch run at fast_hot too (Rows not met, Long full-scale record).

The model's lower corner is 10 to 19 % under the transistors', because its pseudo-resistor is a tanh fitted over +/-0.3 V and carries the input's DC current at a slightly larger drop than the cells do.
Its gate shot noise is that of the pair's net gate current, not of the sum of its tunnelling parts, so its noise is up to 6 % under the transistors' at fast_hot.

Rows not met
------------

Every binding row is met at every corner except the common-mode excursion at slow_cold, which fails in a full-scale record longer than the thd testbench's.
The rows below are not, each with its best figure from the run of the tables above unless another run is named.

- Lower corner, stretch row (1 Hz at tt and 37 C): 10.49 Hz. The pair's gate shot noise, referred to the input through C1, sets the floor. With ideal feedback elements and a noiseless supply of the gate current, a corner of 0.99 Hz on this C1 gives 5.07 uVrms at tt and 37 C, and at fast_hot a corner of 7.9 Hz still gives 5.06 uVrms (``make floor`` on 62911fe), so 1 Hz cannot hold together with the noise row. Three attempts of different kinds are recorded (Design failures, Low-frequency corner).
- Noise, stretch row (3.5 uVrms): best 3.74 uVrms at slow_cold and 4.38 uVrms at fast_hot. Flicker noise of the input pair is about two thirds of the total, and the pair's area is already 800 um2 a side (Design failures, Noise attempts).
- Common mode after an unblanked 100 mV artifact (project's row, 30 mV): 31.0 mV at slow_cold. The sense string from the output at the upper rail stays pumped near vdd for several ms, where its cells' followers have no headroom, so settle must blank stimulation (Design failures, Common mode after a stimulation artifact).
- A cell's gate bias with one end at a rail (project's row, 20 %): 58.1 % at slow_cold. The follower needs headroom above the middle node, and the mirrored sink then lets the bias fall so that the current stays bounded, at most 1.28 times its limit (Design failures, Gate bias at the rail).
- Sense cell margin at vref -/+ 230 mV (project's row, 50 mV): -74.8 mV worst of 30 seeds at slow_cold. Swing, source-gate voltages and saturation voltages need 1.12 V against 1.08 V there (Design failures, Sense cells at the bottom of the swing).
- Long full-scale record: the outputs' common mode moves with the sense network's time constant and settles within the first tens of milliseconds of full-scale signal, so a record some tens of milliseconds long shows the miss, not only one of seconds, while the thd testbench's 9.5 ms end before it. 8.5 s of 800 mVpp at 1 kHz at slow_cold move it 5.3 mV, a whole excursion of 5.45 mVpp against the specification's 5 mVpp (``make shift`` on the schematic of 62911fe). With the kit's mismatch such a record also fails at fast_hot in some samples.
- Output swing at ff, 70 C and 1.08 V, a crossing outside the locked corners: the lowest saturated output misses vref - 230 mV by 30.4 mV, while the top keeps 14.2 mV (``make crossings`` on the schematic of 62911fe). The kit's NMOS does not saturate below about 123 mV at 70 C (Design failures, Output stage at 70 C and low supply).
- A plain ``.op`` under the kit's mismatch at slow_cold falls back to a transient operating point in 5 of 30 seeds, so mismatch runs must walk settle down instead (Using the IP in a simulation deck). This is a usage rule, not a row.
- Device lengths: 16 MOSFETs, among them the OTA's sinks (20 um) and the feedback cells' NMOS mirror (32 and 64 um), are longer than the 10 um that the kit's PCells and xschem symbols give as the largest L, so their figures rest on the PSP model's extrapolation. Series stacks of shorter units would keep them in range (Design review, Review of the views for the integrator).

All of them but the two stretch rows, which signoff prints and which gate nothing, and the operating point under mismatch, which has its procedure, stand in signoff/pending, which CI prints.

Offset, input impedance and supply rejection
--------------------------------------------

The electrodes couple through C1, so no DC offset at the electrodes reaches the outputs.
At DC the feedback strings close the OTA on itself, which holds the OTA's own offset across xp and xn and passes it to the outputs at unity gain, so the OTA's offset is the input-referred one: a standard deviation of 0.16 mV over the 30 mismatch samples at each corner, at most 0.47 mV.
The outputs' differential offset adds the difference of the two strings' drops, which carry the pair's gate current of 10 to 15 pA: a standard deviation of 2.1 to 2.4 mV over the samples, at most 7.2 mV.
That figure rests on pA currents that the solver's own conductances rival, and it moved by up to 0.4 mV with ngspice's gmin and by 6 mV in one scratch test (Design failures, Output offset at the pA level), so it is good to about a mV.

The differential input impedance at the IP's pins is close to that of the two C1 in series (216 pF): 206 pF at tt (185 to 226 pF over the corners), or 0.78 MOhm at 1 kHz and 15.4 MOhm at 50 Hz.

Supply ripple reaches the differential output only through mismatch, and the PSRR is at least 88.4 dB at 1 kHz and at 50 Hz over the 30 samples of each corner (slow_cold sample 11).
With vref free of ripple, the output common mode moves by 24 to 37 mV per volt of vdd ripple at slow_cold, 8 to 10 mV per volt at tt and 3 to 5 mV per volt at fast_hot.

Frequency response
------------------

.. image:: plots/gain_phase.png

The plots of the frequency response, the noise density and the settling are drawn by ``make plots`` from the signoff run of 5bde191, and the layouts from its GDS.
The high-pass corner is set by the feedback pseudo-resistor's conductance against C2, and it nearly doubles at fast_hot, where the cells' current is largest.
The upper corner is the OTA's transconductance over the load and the feedback factor, and it changes by 2 % over the corners.
Each output carries its 2 pF load, 4 pF of C2 and the 2 pF sense capacitor.

Noise
-----

.. image:: plots/noise_density.png

The table gives the shares of the output noise power from 1 Hz to 7.2 kHz at tt.
The shares at slow_cold and fast_hot are within 1.5 % of them.

.. list-table::
   :header-rows: 1

   * - Source
     - Share (%)
   * - input pair, both devices (channel and gate current)
     - 75.0
   * - NMOS sinks
     - 13.2
   * - controlled top sources
     - 5.7
   * - fixed top sources
     - 2.6
   * - other devices
     - 3.5

Flicker noise gives 66 % of the total at tt, channel thermal noise 20 % and the shot noise of the pair's gate current 14 % (23 % at fast_hot).
The electrode's 10 kOhm adds 1.52 uVrms in quadrature at tt.
Below the high-pass corner the density referred by the falling gain rises steeply, but that noise does not reach the output, so the integrated figure is the output noise over the midband gain.
Referred point by point through the falling gain instead, the pair's gate shot noise alone would integrate to about 5.5 uVrms at fast_hot whatever the corner, by a design-review estimate from single-pair decks (Design review, Review of the low-frequency corner).

Distortion
----------

.. image:: plots/thd_sweep.png

The curves are from the Verilog-A model, swept from 50 mVpp to the first point over 1 % at each corner and frequency (doc/thd_sweep.csv).
At 1 kHz and 5 kHz the distortion comes from the output stage and stays under 0.03 % up to 800 mVpp.
At 100 Hz the pseudo-resistors carry a larger share of the feedback current, and their current limit gives 0.11 % at tt, 0.18 % at slow_cold and 0.14 % at fast_hot at 800 mVpp.
With the lower corner the pseudo-resistors carry far less of the feedback current than before, so both figures fell about sixfold.

The spot check against the transistors' thd testbench at 800 mVpp and 1 kHz (doc/thd_spot_check.csv) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - THD, model (%)
     - THD, transistors (%)
     - CM excursion, model (mVpp)
     - CM excursion, transistors (mVpp)
   * - tt
     - 0.015
     - 0.027
     - 2.52
     - 0.91
   * - slow_cold
     - 0.018
     - 0.026
     - 2.24
     - 2.43
   * - fast_hot
     - 0.021
     - 0.035
     - 1.99
     - 1.85

The model's THD at 1 kHz is about 40 % under the transistors' at 800 mVpp, where both are far under the 1 % row, so the sweep's 1 kHz curves are optimistic by about that much.

Settling after release
----------------------

.. image:: plots/settle.png

The plot shows the transistor start-up testbench at tt, with the supply ramped from 0 V over 20 us and settle released at 100 us.
The outputs settle within 2 mV of vref, and the C2 gates open at about 0.18 ms.

Stimulation artifacts
---------------------

The artifact testbench powers the amplifier up, releases settle and then drives 100 us differential pulses through the electrode model.
A 2 mV pulse stays linear and gives the high-pass time constant tau, and 20 mV and 100 mV pulses with settle low drive the outputs to the rails.
A last 100 mV pulse is blanked by a 200 us settle pulse.
The pulses' windows follow tau, which the testbench measures by an ac run before the transient: 1.2 tau for the linear decay and 3.3 tau after each overload.
The figures are from the signoff run of 5bde191 that the characteristics name, with the OTA and the common-mode feedback extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau (ms)
     - recovery within 30 mV after 20 mV / 100 mV (tau)
     - common mode's largest distance from vref after 20 mV / 100 mV (mV)
     - recovery after the blanked pulse (us)
   * - tt
     - 14.87
     - 0.002 / 0.002
     - 0.5 / 9.7
     - 0
   * - slow_cold
     - 13.73
     - 0.002 / 0.97
     - 8.1 / 31.0
     - 0
   * - fast_hot
     - 7.79
     - 0.004 / 0.30
     - 2.0 / 22.9
     - 0

The project's limits are 3 tau, 30 mV from 100 us after the pulse, and 1 ms for the blanked recovery.
After an unblanked 100 mV pulse at slow_cold the sense string from the output that sat at the upper rail stays pumped near vdd for several ms and bleeds charge into the outputs, so the common mode misses by 1.0 mV there, which is listed as pending.
With the pulse blanked the outputs never leave 30 mV of vref after the release.

Layout and area
---------------

.. image:: plots/layout_ota.png

.. image:: plots/layout_cmfb.png

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Notes
   * - OTA
     - 24,318
     - 232.2 x 104.7 um, drawn
   * - common-mode feedback
     - 26,401
     - 396.1 x 66.7 um, drawn, with both 2 pF sense capacitors
   * - C1, both sides
     - 575,532
     - 108 cmim units of 73 x 73 um, not drawn
   * - C2, both sides
     - 5,329
     - four cmim units of 36.5 x 36.5 um, not drawn

C1 dominates the area.
The feedback network and the bias block stay schematic, and the layout notes describe the matching of the drawn blocks.

The behavioural model
---------------------

model/kagbioamp.va is a Verilog-A model of the whole amplifier with the IP's own ports, compiled by OpenVAF (``make model``).
It covers the feedback network with nonlinear pseudo-resistors, the OTA's transconductance, output conductance and second pole, its input-referred white and flicker noise with the pair's gate current and shot noise, an output swing that compresses as the transistors do, the common-mode loop with its pole and the sense network's rectification, the supply current and the settle switches.
Its parameters come from block testbenches (benches/model/) run at each corner by the configuration's model testbench, which writes the corner's card into its run folder.

The parameter cards of the three corners are committed in model/cards (kagbioamp_tt.sp, kagbioamp_slow_cold.sp and kagbioamp_fast_hot.sp), each defining the model kagbioamp_card.
``make cards`` writes them again: it runs the model testbench at the three corners into build/cards and then ``python3 -m kagbioamp.cards``, which copies each corner's card with a header naming the run and the commit.
The model has no parameter for the switch resistance of its settle gates (ron) fitted, so the cards carry its default of 100 kOhm.

To use the model in a deck:

- compile it with ``make model``, which writes build/model/kagbioamp.osdi;
- load it with ``pre_osdi`` in the deck's .control block, so that it is known before the netlist is read;
- include one card and model/kagbioamp.sp, which defines the subcircuit kagbioamp with the transistor amplifier's ports, and place it as ``xNAME inp inn outp outn vref ibias settle vdd vss kagbioamp``.

model/example.sp does this at tt and prints the midband gain (``ngspice -b -D kagbioamp_osdi=build/model/kagbioamp.osdi model/example.sp``), and the Python tests run it.

The model has no mismatch, so it gives no offset, CMRR or settle error.
Its settle switches open in one step, not two.
The sense network's rectification is fitted up to 1.2 Vpp of differential output, and the common-mode excursion that the model gives beyond that is an extrapolation.
