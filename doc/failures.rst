Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.
Figures come from signoff sim runs of the testbench named in the entry, or from single-device decks of the cell, on the schematic.

Mirrors of unequal finger width
-------------------------------

The sinks (one 4.2 um finger) carried 3.81 uA instead of 3.5 uA from a 1.2 um reference, because the kit's narrow-width effects do not scale with W.
The CMFB had to absorb the difference and the output common mode sat 20 mV from vref.
Every NMOS current source is now built from the same 0.6 x 8 um finger, and every PMOS source from the same 4 x 4 um finger, so ratios are finger counts.

Reference drains at the wrong voltage
-------------------------------------

With plain diode references, the reference devices sat at 0.4 to 0.6 V of drain voltage while the sinks and top sources sat near 0.2 V.
Channel-length modulation then gave the PMOS sources 13 % too much current and moved the output common mode by up to 28 mV (fast_hot).
The references are now cascoded with the same vcn and vcp as the OTA, so they see the drain voltages of the devices they feed.
The common-mode error at the operating point fell to 1 mV (tt), 4 mV (slow_cold) and 5 mV (fast_hot).

A bias loop with a zero-current state
-------------------------------------

Cascoding the mirror that feeds the PMOS reference with vcn closed a loop, because vcn was itself fed from vbp.
With no current anywhere, vbp sits at vdd, vcn at ground and the cascode stays off, so the loop can rest there.
The vcn diode is now fed from the vcp diode, which depends only on the ibias node, so every bias starts from the reference current.

Sinks in triode
---------------

The first vcn diode (1 x 4 um) put the folding nodes at 0.10 V, below the sinks' saturation voltage.
The sinks lost current and the output common mode rose to 0.63 V at tt.
A longer diode (0.45 x 8 um) holds the sinks' drains at 0.18 to 0.23 V over the corners.

Low output resistance of the NMOS cascode
-----------------------------------------

With L = 1 um and then 2 um, the NMOS cascode in weak inversion had an output conductance of 1.3 uS at 1.5 uA.
The OTA's DC gain fell to about 1,200 and the closed-loop gain at 1 kHz to 39.2 dB.
The cascode now has L = 4 um.

Fixed gate bias on the sense pseudo-resistors
---------------------------------------------

A first CMFB sense network used PMOS elements with their gates at a fixed voltage.
At slow_cold they no longer conducted the error pair's gate current, the sense node floated away from the outputs, and the output common mode settled at 0.18 V.
Even where they conducted, a fixed gate makes the element's current grow exponentially with the common level of its two ends, so a signal pumps charge one way.
The sense network now uses the feedback network's pseudo-resistor cells, whose gate and n-well follow the cell's own middle node.

Pseudo-resistor gates taken from the outputs
--------------------------------------------

A draft feedback network drove the output half of each pseudo-resistor from a PMOS diode hanging on the output.
The diodes drew DC current from the outputs, which moved the output common mode by 26 to 38 mV and lowered the OTA's load resistance, so the gain fell to 31.3 dB at fast_hot.
The gate reference now draws no current from any signal node, because a source follower copies the cell's middle node before the diodes set the gate.

Body effect in the gate reference
---------------------------------

An NMOS source follower was tried first as the floating gate reference.
Its bulk sits at vss, so its gate-source voltage grows as the cell's middle node rises, and a single cell carried 128 pA one way and 39 pA the other at 0.3 V.
The reference is now built from PMOS devices (a follower and two diodes), each with its n-well on its own source.

Drain dependence of the cell sink
---------------------------------

With a plain 0.15 x 8 um sink under the gate reference, the THD testbench moved the output common mode by 6.9 mV at tt (cm_mvpp 6.9 mVpp against 5).
The sink's drain follows the signal, and its 2 % change of current per 100 mV comes back three times over in the gate voltage, so a cell was 3 to 4.5 % uneven at 50 mV.
The sink is now cascoded from vprc, and the elements are wider so the gate node stays above 0.2 V at slow_cold.
The unevenness fell to 0.4 to 0.5 % and cm_mvpp to 0.4 mVpp at tt and 3.5 mVpp at slow_cold.

Timestep failures at the settle edges
-------------------------------------

About one transient in 30 of the startup mismatch run stopped with a timestep too small, at the release of early or late.
Adding 1e15 Ohm from every node to ground (rshunt) and a tighter truncation error (trtol = 1) in the testbenches cleared tt, but slow_cold still failed 3 runs in 30.
Removing the C2 gates cleared it, so the cause was the fast edge on their gates.
The settle buffer and the last two inverters of the delay now have L = 2 um, which gives edges of tens of ns, and 90 samples over the three corners ran through.

A latch in the release delay
----------------------------

A PMOS from vdd to the delay ramp, gated by the first inverter's output, was added to make the ramp cross the threshold only once.
It formed a latch with that inverter, the DC operating point then failed every homotopy at slow_cold, and ngspice's transient fallback left the amplifier in a state with a gain of -28 dB.
The PMOS was removed, since the longer-channel inverters had already cleared the timestep failures.

Operating point at power-up
---------------------------

The power-up testbenches ramp vdd from 0 V, and at slow_cold the operating point at 0 V supply needed ngspice's transient fallback.
These testbenches now start the transient with uic, which is the power-up condition itself (every node at 0 V).
