Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.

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
The elements now take their gate bias from the feedback network's replica, so their resistance follows the corners.
