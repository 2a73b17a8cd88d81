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
On its falling edge the vref gates and the sense gates open first, so the OTA runs as a unity follower and C1 stores its offset, and the C2 gates open about 85 us later.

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

Driving vref, ibias and settle
------------------------------

- vref sets the output common mode and the inputs' operating point. The pair's gates sit at vref, and the pair needs 0.36 V of source-gate voltage at slow_cold, so vref must follow 0.45 vdd and not mid-supply. The IP draws only gate currents from vref (pA), and the testbenches feed it through 1 kOhm.
- Mains common mode reaches the inputs almost whole, since C1 is far larger than C2. At slow_cold 100 mVpp of 50 Hz common mode at both electrodes leaves the OTA's tail only 8.9 mV over saturation at the peaks (``make mains`` on the schematic of 62911fe), so larger mains pick-up must be kept off the electrodes. The input capacitance of 432 pF a side (7.4 MOhm at 50 Hz) also turns an imbalance of the electrodes' own impedance into differential signal, which the system budget must carry.
- ibias is a 1 uA current into the pin. Every bias of the OTA, the common-mode feedback, the pseudo-resistors and the release delay is mirrored from it, so its tolerance moves the supply current and the pseudo-resistors' current with it.
- settle must be high while the supply ramps, and it is released with a single falling edge. The testbenches ramp the supply over 20 us and release settle 80 us later. The outputs are within 5.0 mV of vref 1 ms after the release at every corner, and within 16.7 mV over 30 mismatch samples. A record must not start before the C2 gates have opened, about 0.1 ms after the release.
- settle must blank every stimulation pulse: raise it before the pulse reaches the electrodes and release it after the pulse ends. The amplifier then recovers with the release's own settling, while an unblanked 100 mV pulse leaves the output common mode up to 31 mV off vref for several ms (Stimulation artifacts).

Electrical characteristics
--------------------------

Unless the source says model, every figure is from the transistors, with the OTA and the common-mode feedback simulated from their extracted layouts (Magic's extraction, parallel fingers merged, wiring capacitance included) and the feedback network and bias block from their schematics.
They come from the run of ``signoff run signoff/kagbioamp.toml`` on commit 62911fe (2026-12-25, 1345 s for the rows), minimum and maximum over the three corners and typical at tt.
The model's figures are from that run's model testbench and from ``make thd-sweep`` on commit 62911fe.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - midband gain at 1 kHz
     - 39.797
     - 39.845
     - 39.850
     - dB
     - transistors
   * - upper -3 dB frequency
     - 14040
     - 14310
     - 14310
     - Hz
     - transistors
   * - lower -3 dB frequency
     - 10.74
     - 10.74
     - 19.83
     - Hz
     - transistors
   * - lower -3 dB frequency at tt and 37 C
     -
     - 10.49
     -
     - Hz
     - transistors
   * - input-referred noise, 1 Hz to 7.2 kHz, electrode noiseless
     - 3.74
     - 4.02
     - 4.38
     - uVrms
     - transistors
   * - the same with the electrode's thermal noise
     - 4.01
     - 4.30
     - 4.67
     - uVrms
     - transistors
   * - supply current, ibias included
     - 18.25
     - 18.40
     - 18.75
     - uA
     - transistors
   * - THD at 800 mVpp differential output, 1 kHz
     - 0.026
     - 0.027
     - 0.035
     - %
     - transistors
   * - output common-mode excursion at that signal
     - 0.91
     - 0.91
     - 2.43
     - mVpp
     - transistors
   * - the same, worst of 30 mismatch samples at each corner
     -
     -
     - 3.79
     - mVpp
     - transistors
   * - CMRR at 1 kHz, worst of 30 mismatch samples at each corner
     - 89.31
     -
     -
     - dB
     - transistors
   * - CMRR at 50 Hz, worst of 30 mismatch samples at each corner
     - 68.39
     -
     -
     - dB
     - transistors
   * - phase margin, differential loop
     - 119.9
     - 124.9
     - 129.3
     - deg
     - transistors
   * - phase margin, common-mode loop
     - 65.3
     - 66.4
     - 68.7
     - deg
     - transistors
   * - output common mode against vref, settle low
     - 0.31
     - 0.31
     - 4.19
     - mV
     - transistors
   * - output distance from vref 1 ms after release
     - 1.50
     - 1.50
     - 5.02
     - mV
     - transistors
   * - the same, worst of 30 mismatch samples at each corner
     -
     -
     - 16.72
     - mV
     - transistors
   * - midband gain
     - 39.804
     - 39.851
     - 39.861
     - dB
     - model
   * - model gain against the transistors'
     -
     - 0.006
     - 0.0117
     - dB
     - model
   * - lower -3 dB frequency
     - 8.67
     - 8.67
     - 16.13
     - Hz
     - model
   * - input-referred noise, 1 Hz to 7.2 kHz
     - 3.74
     - 3.94
     - 4.13
     - uVrms
     - model
   * - THD at 800 mVpp, 1 kHz
     - 0.015
     - 0.015
     - 0.021
     - %
     - model
   * - THD at 800 mVpp, 100 Hz
     - 0.107
     - 0.107
     - 0.180
     - %
     - model
   * - output where THD passes 1 %, 1 kHz
     - 1345
     - 1600
     - 1903
     - mVpp
     - model

The model's lower corner is 10 to 19 % under the transistors', because its pseudo-resistor is a tanh fitted over +/-0.3 V and carries the input's DC current at a slightly larger drop than the cells do.
Its gate shot noise is that of the pair's net gate current, not of the sum of its tunnelling parts, so its noise is up to 6 % under the transistors' at fast_hot.

The specification's stretch row for the lower corner (1 Hz at tt and 37 C) is missed at 10.49 Hz.
The pair's gate shot noise sets the floor: with ideal feedback elements and a noiseless supply of the gate current, 1 Hz on this C1 gives 5.07 uVrms at tt and 37 C and fast_hot needs at least 7.9 Hz for 5 uVrms, so 1 Hz cannot hold together with the noise row (Design failures, Low-frequency corner).
The stretch row for noise (3.5 uVrms) is missed at 4.38 uVrms at fast_hot.

In a long full-scale record the outputs' common mode settles lower than the thd testbench's 9.5 ms show: 8.5 s of 800 mVpp at 1 kHz at slow_cold move it 5.3 mV, a whole excursion of 5.45 mVpp against the specification's 5 mVpp (``make shift`` on the schematic of 62911fe), which stands in signoff/pending.

Between the locked corners, at ff, 70 C and 1.08 V, the output stage falls 30.4 mV short of the swing it needs at the bottom, which stands in signoff/pending.
The sense cells next to an output still lose part of their gate bias at the bottom of the swing at slow_cold (the worst device is 74.8 mV under the 50 mV margin the project asks for), which is pending as well, although the common-mode excursion meets the specification at every corner.

Frequency response
------------------

.. image:: plots/gain_phase.png

The plots of the frequency response, the noise density and the settling are drawn by ``make plots`` from the run of 62911fe, and the layouts from its GDS.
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
The figures are from the run of ``signoff run signoff/kagbioamp.toml`` on commit 62911fe, with the OTA and the common-mode feedback extracted.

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
     - 7.81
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

To use it at one corner:

- run ``signoff sim signoff/kagbioamp.toml model --corner tt``, which leaves kagbioamp_card.sp in build/signoff/kagbioamp.sim.model/spec/model/tt/;
- load build/model/kagbioamp.osdi with ``pre_osdi`` in a .control block ahead of the netlist;
- include the card and model/kagbioamp.sp, which defines the subcircuit kagbioamp with the transistor amplifier's ports.

The model has no mismatch, so it gives no offset, CMRR or settle error.
Its settle switches open in one step, not two.
The sense network's rectification is fitted up to 1.2 Vpp of differential output, and the common-mode excursion that the model gives beyond that is an extrapolation.
