Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix that went in, or a plain statement that none is in yet.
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
The cascoded sink was later replaced by one that mirrors the follower, which drops vprc (Cell bias near a rail).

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

Noise attempts
--------------

The first circuit gave 9.09 uVrms at tt (noise testbench, output noise over the midband gain from 1 Hz to 7.2 kHz).
The NMOS sinks took 37 %, the top sources 36 % and the input pair 24 %, and flicker noise was 85 % of the total.
We made three attempts, each run with `signoff sim signoff/kagbioamp.toml noise --corner tt` and the same at slow_cold and fast_hot.

Attempt 1 rebuilt the OTA on long units at an unchanged W/L, each mirror with its reference on the same unit.
The pair became 80 fingers of 5 x 2 um a side at 3 uA, the tail 6 uA, the sinks 4.5 uA in 4 x 20 um units and the top sources 4 x 12 um units.
Noise fell to 4.07 uVrms at tt and 4.69 uVrms at fast_hot.
At slow_cold the operating point fell back to a transient one in 3 runs and printed an invalid 7.57 uVrms; with the operating point found it was 3.77 uVrms.
The shares at tt were pair 67 %, sinks 16.5 %, controlled top sources 8 % and fixed top sources 3.7 %, with flicker 54 % and gate shot noise 17 %.
The supply rose to 16.3 uA.

Attempt 2 added a PMOS cascode (100 x 1 um, gate at the cascode bias) to hold the pair's drain near its gate.
It removed the gate-drain overlap current that cancels most of the channel's gate current at L = 2 um, so the pair's gate current rose to 72, 32 and 115 pA (tt, slow_cold, fast_hot).
The drop across the feedback pseudo-resistor rose to 119, 46 and 95 mV, and noise rose to 5.11 uVrms at tt and 4.88 uVrms at fast_hot.
The cascode was dropped.

Attempt 3 runs the pair at 4 uA a side (tail 8 uA, sinks 5.5 uA), and it is the circuit kept.
Noise is 3.82, 3.52 and 4.31 uVrms at tt, slow_cold and fast_hot, which meets the 5 uVrms row at every corner.
At tt the pair takes 72 % (per device flicker 23 %, thermal 5.6 %, gate shot 7.3 %), the sinks 13.5 %, the controlled top sources 5.5 % and the fixed ones 2.5 %.
The supply current is 18.3 uA at tt.
The stretch row of 3.5 uVrms is still missed at every corner, by 0.02 uVrms at slow_cold.
The pair's net gate current at L = 2 um stays near 15 pA at tt and slow_cold whatever the width, and its shot noise grows with the width, so fast_hot, where the overlap current is largest, is the worst corner.

Cascode bias shared with the reference drains
---------------------------------------------

Widening the vcn diode to put the sinks 20 mV over saturation also pulled the drain of the bias block's NMOS reference (refn) to 25 mV.
The ibias node rose to 0.58 V, the supply to 28.7 uA and the output common mode sat 109 mV off (operating testbench, slow_cold).
vcn sets the reference drains in the bias block as well as the sinks' drains.
The OTA now makes its own cascode bias (vcs) and sink reference from vbp, and vbn and vcn no longer reach it.

Gate area on cmc
----------------

With the controlled top sources on 4 x 12 um units, the common-mode loop's margin was 47.4 degrees at tt and 47.0 degrees at fast_hot (loop testbench).
About 430 um2 of gate on cmc moved the loop's second pole below three times its 360 kHz crossover.
The controlled sources and the cmc diode now share a 2 x 12 um unit, which gives 56.7 to 58.7 degrees.

Operating points that fell back to a transient one
--------------------------------------------------

With 30 seeds at slow_cold, 8 cmrr runs logged "Transient op started" and 6 of them gave under 50 dB (4.65 dB in seed 29).
14 of 30 thd runs fell back as well, set an absurd drive from the wrong gain and stopped with a timestep too small at 1.5 ms.
From 0 V the first Newton step throws the ibias node and the nodes fed by nA or pA far past the rails, where the kit's models return NaN, and gmin and source stepping then stall on the pseudo-resistors' current limit.
The testbenches now seed these nodes with operating point guesses written from vdd and vref, and a post step fails every run whose log shows the fallback, so such a run gives no figure.
The operating testbench still fell back at slow_cold after the OTA was rebuilt, so it reaches settle low by a DC sweep of the settle pin from 1.0 V, each point starting from the last.

Sense strings that pass the differential signal
-----------------------------------------------

The two sense strings of the first CMFB mismatched by up to 0.55 nS at fast_hot (0.74 and 1.29 nS in seed 11), against 6.3 nS for the 1 pF Cc at 1 kHz, so part of the differential signal reached vs.
The thd testbench gave cm_mvpp up to 18.2 mVpp at fast_hot, 11.8 at tt and 13.4 at slow_cold with 30 seeds.
Each string now has eight cells, which halves its conductance and averages twice as many mismatch draws, and Cc is 2 pF, which halves the signal that the remaining mismatch puts on vs.
The worst of 30 seeds fell to 3.77 mVpp at fast_hot and 2.08 mVpp at tt.

Leakage into the sense node
---------------------------

The sense strings carry no DC current besides leakage, so their leakage sets the output common mode against vs.
The feedback cell's follower p1 drains to vss, and its gate-drain overlap tunnelled about 4 pA out of each cell's middle node at fast_hot, which pulled vs 6 mV under the outputs' mean.
The PMOS halves of the sense settle gates, held off at vdd, tunnelled over 1 pA into vs through their drain overlap.
The sense cell now drains p1 into a PMOS follower of the gate node, so p1's drain sits 20 to 30 mV under the middle node, and the sense settle gates are NMOS alone at 0.3 x 1 um.
With that follower at p3's density, p1 kept only 33 to 63 mV across it at fast_hot, and the operating point could settle with the cell switched off, so the follower has four times p3's W/L.

Cell bias near a rail
---------------------

The artifact testbench on commit 7a4a689 (``signoff sim signoff/kagbioamp.toml artifact``, extracted OTA and CMFB) left the output common mode 199.6 mV off vref at slow_cold and 53.5 mV at tt after a 100 mV, 100 us pulse, and the outputs had not come back within 30 mV after 3.59 time constants at slow_cold.
During the pulse the outputs sit at the rails, and the middle node m of every cell next to the upper rail follows it.
The cell's source then has no headroom above m + Vsg(p1), so p1 starved while the fixed cascoded sink still pulled 1 nA through p2 and p3.
g then followed vdd instead of m, m - g grew from 265 to 480 mV, and a single cell with one end at 1.0 V carried 17.8 nA against its 143 pA limit at slow_cold (a single-cell DC sweep on the schematic).
The strings charged C2 and the sense node by hundreds of mV, and each recovered only through its own GOhm.

The sink under the chain now mirrors p1's current, so the source current splits by itself, and a cell whose source or sink runs out of headroom carries less, never more.
With the cells of commit 97348e9 the artifact testbench on the schematic gave a common mode of 2.4, 21.6 and 24.1 mV (tt, slow_cold, fast_hot) after the 100 mV pulse and a recovery within 1.36 time constants, and the extracted CMFB moves the slow_cold figure to 34.7 mV (Common mode after a stimulation artifact).
At fast_hot the mirror diode sits at one or two UT of drain voltage and passes less than the sink at the same gate voltage, so the sink is twice the diode's length, which keeps each cell's current at fast_hot near the old cell's 260 pA.

Common mode after a stimulation artifact
----------------------------------------

The artifact testbench holds the output common mode within 30 mV of vref from 100 us after each pulse (rows artifact_cm_20mv and artifact_cm_100mv).
After the 100 mV pulse at slow_cold it still misses, and we made three attempts, each with the artifact testbench at the three corners, the second on the extracted CMFB and on the schematic, the third on the schematic alone as a variant of commit 62de383 whose sense cell is the feedback cell.

======================================== ================= ==========================================
Sense cell                               common mode after common mode elsewhere
                                         100 mV, slow_cold
======================================== ================= ==========================================
fixed cascoded sink (commit 7a4a689)     199.6 mV          53.5 mV at tt after the same pulse
sink mirroring the follower, p1 drains   34.7 mV           21.3 mV on the schematic; 12.9 mV at tt
through pc (kept, commit 62de383)
the same without pc, as the feedback     5.5 mV on the     cm_dc 24.4 mV and cm_mvpp 16.9 mVpp at
cell                                     schematic         fast_hot
======================================== ================= ==========================================

During the pulse the string from the output at the upper rail is pumped near vdd.
When the output comes back its inner nodes stay near 1.0 V for several ms (a probe of the kept cell on the schematic gave m 1.0 V, g 0.88 V and s1 at vdd 2 ms after the pulse), because a follower there has no headroom above m and the mirrored sink lets the gate bias fall, so the cells conduct about a hundredth of their quiet current.
The stored charge bleeds into the output and the sense node, and the error pair moves the outputs to hold vs.
Without pc the chain kept more current in that state and the string came back at once, but p1's gate-drain overlap then tunnels into the strings at fast_hot and moves the output common mode, as it did before pc was added.
The row stays pending with the kept figure, and the datasheet asks for settle to blank every stimulation pulse, which recovers in the blanked case at every corner.

Gate bias at the rail
---------------------

The cell testbench holds a cell's largest current to 1.5 times its current a quarter volt from vref (row cell_current) and the change of its gate bias m - g to 20 % (row cell_bias), with one end swept from vss to vdd.
The current is held, and the bias is not.
We made three attempts, each a single-cell DC sweep at the three corners on the schematic.

======================================== ================================ ==================================
Cell                                     largest current over the limit   m - g against its quiet value
                                         (tt / slow_cold / fast_hot)      (tt / slow_cold / fast_hot)
======================================== ================================ ==================================
fixed cascoded sink (as landed)          106 / 588 / 9.1                  +86 / +84 / +84 %
sink mirroring the follower (kept)       1.05 / 1.03 / 1.28               -50 / -64 / -10 %
NMOS halves, NMOS follower and a         2.2 / 1.4 / 9.0                  -45 / -63 / +33 %
matched NMOS diode against body effect
======================================== ================================ ==================================

The kept figures are those of the cell testbench in the signoff run of e2e248f.
A PMOS reference needs s1 one source-gate voltage plus the source's saturation voltage above m, so within about 0.13 V of vdd at tt and 0.18 V at slow_cold no follower of this kind can hold m - g, and the mirror lets it fall instead of rise.
An NMOS follower needs the same room under m and brings the body effect with it, and at fast_hot the kit's NMOS passes nA at zero gate voltage, so its diodes no longer match the halves (9 times the limit with one end at vss).
The row cell_bias stays pending with the kept figure.

Sense cells at the bottom of the swing
--------------------------------------

With the outputs at vref -/+ 230 mV the sense cell next to the lower output has its middle node near 0.28 V at slow_cold, while its gate sits 0.26 V under the middle node and its sink needs about 0.1 V.
Those cells lose bias for part of each cycle, conduct less at the bottom than at the top and rectify, and since the error pair holds vs at vref, the outputs' common mode walks down.
The cell testbench prints the least margin over saturation of every sense device that is not diode-connected in a pair of sense strings held at vref -/+ 230 mV (row sense_margin, at least 50 mV).
We made three attempts.

Attempt 1 is the landed cell with a cascoded 1 nA sink, which needs its gate above about 0.2 V.
The thd testbench gave cm_mvpp up to 5.07 mVpp with 30 seeds at slow_cold on the schematic and 5.59 mVpp (sample 17) on the extracted OTA and CMFB in the signoff run of 891f9dc, and the 2 s signal run (make shift) showed the nominal excursion settling at 4.44 mVpp.

Attempt 2 is the kept cell, whose sink mirrors the follower and needs about 0.1 V.
On the schematic of commit 97348e9 the same margin was -61.2 mV at slow_cold, 39.5 mV at tt and 27.2 mV at fast_hot (then printed by the operating testbench), and the thd testbench with 30 seeds gives cm_mvpp up to 4.15 mVpp at slow_cold (sample 11) and 2.95 mVpp at fast_hot (sample 18).

Attempt 3 lowered the current density four times (halves of 4 x 4 um, twelve 4 x 4 um fingers in p3, 1 nA of source current).
The cell then kept 90 % of its conductance at vref - 250 mV at slow_cold, against 34 % for attempt 2, but the larger gates leaked 0.30 pA a cell into the strings at tt and 1.67 pA at fast_hot.
The strings' conductance fell with the density, so that leakage moved the output common mode 16.1 mV off vref at tt and made it drift during the thd testbench, which gave cm_mvpp of 5.95, 8.10 and 5.86 mVpp at slow_cold, tt and fast_hot for the nominal circuit.
It was not kept.

The sum of the swing (460 mV), the halves' source-gate voltage at slow_cold (0.26 V), the follower's (0.2 V) and two saturation voltages (0.2 V) is 1.12 V against the 1.08 V supply, before any margin, so no PMOS cell of this kind meets the row at slow_cold.
A complementary cell of NMOS halves has the same budget with NMOS voltages, and at fast_hot its diodes run at one or two UT, where they no longer match the halves.
The row sense_margin stays pending with the kept figure.

Output stage at 70 C and low supply
-----------------------------------

The crossings run at ff, 70 C and 1.08 V gave a lowest saturated output of 286 mV, 30.4 mV short of vref - 230 mV, and a highest one 2.9 mV short of vref + 230 mV.
The top was mended by lengthening the PMOS cascodes from 1 to 2 um, which lifts tn and gives a margin of 14.2 mV there (commit 228e8a9).
The bottom was not mended.
The sinks already sat 17.9 mV over saturation, so their saturation voltage had to fall.
Single-device decks at ff and 70 C show that the kit's NMOS does not saturate below about 4.2 kT/q (123 mV) however weakly it is inverted, so a saturated sink and cascode need at least 250 mV against the 256 mV asked for.

We made three attempts, each run with ``signoff sim crossings/kagbioamp.toml operating --corner ff_hot_low_supply`` and with ``signoff sim signoff/kagbioamp.toml operating --corner tt,slow_cold,fast_hot --schematic --samples 0``, on the schematic.
Attempt 2 was run on commit 8b6553e and the others on the circuit of commit 228e8a9, each with its change.

======= ======================================================= ========== ====== ==============================
Attempt Change                                                  swing low  sink   cm_dc (mV)
                                                                (mV)       margin
                                                                           (mV)
======= ======================================================= ========== ====== ==============================
none    circuit as kept                                         -30.4      17.9   2.6 at the crossing, 3.3 at most
1       sink units 8 x 20 um, xcdiode 1.95 x 8 um               -8.2       5.1    20.2 at the crossing
2       sink units 8 x 10 um as a plain diode reference,        +1.7       3.4    25.9 at slow_cold
        NMOS cascodes 240 x 4 um, xcdiode 4.3 x 8 um
3       NMOS cascodes 240 x 4 um, xcdiode 3.3 x 8 um            -19.6      9.1    3.9 at most
======= ======================================================= ========== ====== ==============================

Attempt 1 doubled the sinks' width at the same current.
Their saturation voltage fell by only 9.7 mV (143.9 to 134.2 mV), because they are already close to weak inversion, where it no longer scales with the root of W/L.
Their gate voltage fell to 116 mV, so the reference cascode (xsrefcas) has no room and sits in triode, and the reference's drain lies well under the sinks' drain.
The sinks then carry more than the design current at the fast corners, and the output common mode moved 20.2 mV off vref at the crossing and 17.6 mV at fast_hot.

Attempt 2 reached the row with four times the sinks' W/L and four times the cascodes' width.
The sinks' gate then sits at 97 mV at the crossing, under their 132 mV drain, and no cascoded diode can hold a reference drain above its own gate, so the reference became a plain diode.
Its drain then follows the gate (97 to 209 mV over the corners) instead of the sinks' drain (110 to 134 mV).
With the first xcdiode (1.5 x 8 um) the sinks carried 5.27 to 5.88 uA over the corners against 5.5 uA.
The output common mode moved 13.6 to 25.9 mV off vref, which spends most of the 30 mV that the swing rows allow for common-mode errors, and the sinks kept only 3.4 mV over saturation at the crossing.
Noise at fast_hot rose from 4.33 to 4.54 uVrms on the schematic.
It was not kept.

Attempt 3 kept the sinks and thinned their margin with wider cascodes and a wider xcdiode.
The sinks' margin then spreads further over the corners, and with 9.1 mV at the crossing slow_cold keeps only 0.5 mV, so the bottom stops at -19.6 mV.

The bottom needs a sink reference whose drain is held at the sinks' drain while its gate lies below it, which takes an amplifier in the bias loop.
The case stays pending with the figure of the circuit as kept.

Low-frequency corner
--------------------

f_L is held by the input pair's net gate current through the feedback pseudo-resistor, and the pair's gate shot noise, input-referred as i_n / (2 pi f C1), grows as f_L falls.
Before designing we measured the floor with ideal elements (``make floor``, benches/floor.sp on the extracted OTA and CMFB).
The testbench leaves the feedback network's own C2 and strings hanging from the inputs with no return and puts back the kit's C2 units beside an ideal resistor, which sets f_L, and an inductor, which carries the gate current at DC with no drop and no noise.
On the circuit of commit eb8e776 (C1 = 216 pF, C2 = 2 pF) it gave:

========================= ====== ====== ====== ====== ====== ======
f_L at tt and 27 C (Hz)   1.11   2.06   4.92   9.67   28.6   47.5
noise (uVrms)             6.58   5.97   5.07   4.51   3.91   3.71
========================= ====== ====== ====== ====== ====== ======

At tt and 37 C, 1.12 Hz gave 6.70 uVrms and 5 uVrms needed about 5.9 Hz.
At fast_hot, 22.0, 32.5 and 53.4 Hz gave 5.30, 4.86 and 4.43 uVrms.
These agree with the figures of the plan within about 1 %, so the stretch row could not hold together with the noise row on that C1.

We made three attempts, each a different kind of change, all run on the schematic of commit 8a8f12d with the change in place (``signoff sim signoff/kagbioamp.toml BENCH --schematic``, every block from its schematic).
The tail margin under signal is the long signal run at slow_cold after 2 s (crossings/shift.toml).

========================= ============= ==================== ==================== ================== ==================
Attempt                   f_L at tt,    f_L (Hz)             noise (uVrms)        tail margin under  outn - xp drop
                          37 C (Hz)     tt / sc / fh         tt / sc / fh         signal, sc (mV)    (mV) tt / sc / fh
========================= ============= ==================== ==================== ================== ==================
as landed (extracted)     44.7          46.4 / 50.4 / 89.9   3.78 / 3.48 / 4.13   73.8 (82.4 quiet)  25.5 at tt
1 tracking bias           29.6          30.4 / 24.9 / 79.5   4.04 / 3.73 / 4.37   52.2 (65.8 quiet)  31.7 / 39.4 / 52.3
2 gate-current servo      14.2          12.7 / 10.9 / 155    4.65 / 4.13 / 4.16   92.3 (102.6)       17.2 / 1.1 / 37.0
3 C1 and C2 doubled       11.1          11.5 / 12.2 / 22.6   4.06 / 3.75 / 4.48   53.3 (61.0)        42.3 / 43.9 / 67.3
========================= ============= ==================== ==================== ================== ==================

The first row is the signoff run of e2e248f and the long signal run of Range crossings, both on the circuit before the change.
The long signal run was made at slow_cold only, where the tail has the least room. At the operating point the tail margins were 194.8 / 65.5 / 419.1 mV (attempt 1), 209 / 102.7 / 330 mV (attempt 2) and 184.5 / 60.9 / 434.0 mV (attempt 3) at tt / slow_cold / fast_hot.

Attempt 1 fed the feedback cells from a net of their own, whose current is a 3 nA floor plus thirty times the gate current of a replica (a PMOS of half the pair's gate area, gate one pair source-gate voltage under a source that follows the pair's).
The replica rose 3.1 times from tt to fast_hot against 3.8 times for the pair's tunnelling, and fell at slow_cold to 0.35 of tt while the pair's net current stayed near 14.5 pA, so slow_cold needs the floor.
The limit came from the cell_current row at fast_hot, not from the drop: a cell with one end at vdd passes about 0.32 nA whatever its bias, so its current a quarter volt from vref must stay above about 225 pA there. A tenfold mirror gave 22.2 Hz at tt and 37 C but 1.69 on cell_current and 4.53 uVrms at fast_hot.
Two faults were met on the way. A 0.3 x 8 um NMOS passes 850 pA at zero gate voltage at fast_hot, so a diode carrying the replica's 71 to 217 pA sat at 8 mV and the mirror gave 55 times instead of 10; the mirror now sits on a 50 nA diode so its gates can go below its sources. With a 0.15 x 8 um follower the stack put the replica's source within 0.1 V of vdd at slow_cold and the fbnet testbench's operating point fell back to a transient one.

Attempt 2 added a slow servo per input that supplies the gate current into xp, so the pseudo-resistor carries none.
A two-stage amplifier (2 nA tail, 2 x 2 um input devices) holds the far end of the pseudo-resistor on outn through a 48 pF integrator, whose voltage drives a PMOS and an NMOS output device into xp, and a gate shorts the integrator with the C2 gates.
Its own noise and conductance held f_L at tt and 37 C at 14.2 Hz with 4.65 uVrms at tt, over the 4.5 uVrms aimed at. The net gate current at fast_hot measured directly on the 80-finger pair is about -100 pA, twice what the servo was first sized for.
The faults met: a single-stage servo could not rise above its own tail at fast_hot (xp latched 80 mV under vref); the integrator had no DC path with settle high, so the operating point put it at a rail; cells from the servo's output to xp put their conductance across the feedback path (f_L 19 to 25 Hz); cells leak a few pA each to their bias at fast_hot, so the string was held to eight cells; the NMOS output device's body effect put 150 pS across the feedback path until four cells degenerated its source.
It also left 4 of 30 slow_cold operating points falling back to a transient one, and it costs 96 pF of integrator.

Attempt 3 doubled C1 (54 units of 73 um a side, 432 pF) and C2 (two 36.5 um units a side, 4 pF), which halves the input-referred gate noise and doubles the conductance needed for a given f_L, and gave the feedback cell's replica p3 24 fingers instead of 12, which halves Is.
It adds 0.29 mm2 of capacitor (0.58 mm2 in all) and 2 pF of C2 on each output, which takes f_H from 20.6 to about 14.3 kHz and raises both phase margins.
Halving the cells' source current instead gave the same f_L at tt but let a cell carry 1.78 times its limit at fast_hot with one end at vdd, because the follower and source run out of headroom near vdd and m - g grows.
It has the lowest f_L at tt and 37 C of the three with every binding row held, so it is the circuit kept.
It needs no new bias, because the cells keep their 4 nA source from vprp, and the startup testbench meets the settle rows at the three corners (at most 5.0 mV nominal and 16.7 mV over 30 seeds in the signoff run of 62911fe).

On the kept circuit, with the NMOS mirror of the feedback cell enlarged for mains rejection (section Mains rejection), the signoff run of 62911fe on the extracted OTA and CMFB gives:

- f_L 10.74 / 11.19 / 19.83 Hz (tt / slow_cold / fast_hot) and 10.49 Hz at tt and 37 C;
- noise 4.02 / 3.74 / 4.38 uVrms;
- tail margin at the operating point at least 47.3 mV over 30 seeds at slow_cold;
- every binding row met, with the tail margin under signal in the long signal run (Range crossings, section The inputs' shift under signal).

Why 1 Hz is not reached
  With C1 and C2 doubled the floor testbench (``make floor`` on the circuit of 62911fe) gives 4.96 uVrms at 0.99 Hz at tt, 5.07 uVrms at 0.99 Hz at tt and 37 C, and at fast_hot 5.06 uVrms at 7.9 Hz and 5.36 uVrms at 5.7 Hz.
  So even a noiseless supply of the gate current leaves no margin at 1 Hz, and a transistor supply adds its own shot noise, 2q times the net gate current, as attempt 2 showed.
  Carried by the pseudo-resistor instead, the pair's 10 to 15 pA at tt would need about 0.4 to 0.6 V of drop at the 25 pS that 1 Hz asks of C2 = 4 pF, against the tail's margin of 62 mV at slow_cold.
  f_L must also rise about 7 times from tt to fast_hot for the noise row there, as the tunnelling does.
  The stretch row stays printed as unmet with the kept figure.

Mains rejection
---------------

The row cmrr_50hz first gave 46.3 dB worst of 30 seeds at fast_hot (49.9 at tt, 49.0 at slow_cold) on the schematic of commit eb8e776 (``signoff sim signoff/kagbioamp.toml cmrr --schematic``, every block from its schematic).
Mains common mode drives both inputs alike, and the feedback strings' conductance mismatch turns it into a differential current, so the conversion goes as f_L times that mismatch.
A testbench of the two feedback strings alone (benches/strings.sp, ``make strings``) measured their conductance at 50 Hz over 30 seeds on the cell of eb8e776, with one group of devices at a time given four times its area at the same W/L.

=============================================== =====================================
Change to the feedback cell                     string mismatch, rms of 30 seeds (%)
                                                tt / fast_hot
=============================================== =====================================
none (NMOS mirror 0.15 x 8 and 0.15 x 16 um)    14.4 / 10.8
halves and p3 four times                        14.0 / 10.5
p1 and p2 four times                            13.7 / 9.9
p3 four times                                   14.4 / 10.9
NMOS mirror four times                          8.1 / 6.2
NMOS mirror sixteen times                       5.7 / 4.5
=============================================== =====================================

The narrow NMOS mirror sets the split between the follower and the chain, so its mismatch moves m - g and with it Is exponentially.
The feedback cell's mirror is now 0.6 x 32 um and 0.6 x 64 um, and the kept circuit gives a string mismatch of 4.9 / 5.4 / 3.7 % rms and 11.6 / 12.7 / 8.8 % worst (tt / slow_cold / fast_hot, ``make strings`` on the circuit of 62911fe).
The sense cells keep their mirror, because the CMFB is drawn.

Common mode in a long full-scale record
---------------------------------------

The long signal run (``make shift``, 8.5 s of 800 mVpp at 1 kHz at slow_cold on the schematic of 62911fe) settles the outputs' common mode 5.3 mV under its quiet level, a whole excursion of 5.45 mVpp against the specification's 5 mVpp.
The thd testbench, which judges the row over 9.5 ms, gives 2.43 mVpp at the same corner.
Two effects can move it, and the run does not separate them: the sense strings rectify the full-scale signal, and the inputs rise under signal (13.5 mV, up from 8.6 mV with C1 at 216 pF), which shifts the OTA's operating point under a common-mode loop of finite gain.
The same run on the circuit before gave 4.44 mVpp, and its worst mismatch seeds would already have settled higher.
The datasheet and the README had called both excursion rows met on the thd testbench's record alone, and they now say that a longer full-scale record fails.
No fix is in yet, and the case stands in signoff/pending.

Operating point in an integrator's deck
---------------------------------------

A plain ``.op`` of the IP in a deck of the integrator's own, with no guesses, fell back to a transient operating point, which stops short of the DC solution, at every corner.
The testbenches had found theirs only through about 110 node guesses that named the testbench's own instances (xfe.xamp), so they could not serve another deck.
The guesses now sit inside the subcircuit kagbioamp on its own nodes, and ngspice prefixes them with whatever name the instance has.
They scale with the subcircuit's parameter vsupply, which the testbenches set to the corner's vdd, so their guesses stay as they were.
The default of 1.14 V came from trying the guesses of each corner's vdd: those of 1.2 V fell back at slow_cold, and those of 1.08 and 1.14 V converged at the five corners tried, with 1.14 V the better of the two under mismatch.
The sense strings' guesses stay plain numbers in a generated file (circuits/kagbioamp_guesses.sp), because ngspice stops on a guess given as an expression on a missing node, and the testbenches swap in the extracted CMFB, whose cells name their nodes differently.

Under the kit's mismatch at slow_cold a plain ``.op`` still falls back in 5 of 30 seeds of the schematic.
No other vsupply between 1.08 and 1.26 V did better, and neither did more Newton iterations (itl1=1000), a shunt of 1e15 Ohm on every node, or the operating testbench's sweep of settle from 1 V to 0 V in 10 mV steps (3 of 30).
In a failing seed the transient fallback leaves the release delay half charged, the C2 gates still closed and the feedback strings far from their DC levels.
With settle high the same seeds converge, so a mismatch run now walks settle down from 1 V in 2 mV steps and takes the last point (benches/integrator_mismatch.sp): ``make integrator-mismatch`` on c1cee8c found the operating point in all 90 runs of the schematic.
The IP's extracted CMFB, whose sense cells carry no guesses in that deck, still fell back in 3 of the 30 slow_cold seeds with the same walk (two of them were stopped after 18 minutes), and that view is the project's, not the integrator's.

Output offset at the pA level
-----------------------------

At the DC operating point the feedback strings carry only the pair's gate current, 10 to 15 pA, so their drops and the output offset rest on currents that the solver's own conductances rival.
The nominal output offset of the symmetric circuit at tt is -0.44 mV with ngspice's default gmin of 1e-12 S, -0.18 mV with 1e-15 S and -0.03 mV with 1e-18 S (operating testbench on ac47d83, OTA and CMFB extracted), while the drop from outn to xp moves by under 1 %.
A 0 V source added in series with one pair gate, which changes nothing electrically, moved the same offset from -0.44 to -6.8 mV in a scratch copy, with the xp side's string carrying 12 % less current, and tighter tolerances did not explain it.
The OTA's own offset (xn - xp, standard deviation 0.16 mV over 30 seeds) does not move with either.
No fix is in yet: the datasheet gives the OTA's offset as the input-referred figure and the output offset with this caveat, and the operating testbench keeps the default gmin, under which every seeded row converges.

Layout failures
---------------

These were met while drawing the OTA and the CMFB, and were found by signoff's DRC and LVS (signoff run on signoff/ota.toml and signoff/cmfb.toml) or by simulating the whole amplifier on the extracted netlists.

pSD between separate PMOS units
  Each PMOS PCell brings its own pSD, and neighbouring units in a row left a 0.14 um gap (80 pSD.b markers in the OTA). One pSD box now covers each PMOS row.
  The ptap ring corners left 0.3 um gaps in pSD (8 markers), so pSD covers the ring and the tap bars whole.
  In the sense cell, p1 and p2 sat 0.28 um apart against 0.31 um, and p2 moved by 0.2 um.

Ties too far from the devices
  With only a ring around arrays about 200 um wide, the OTA had 11 LU.a and 14 LU.b markers.
  Tap bars across the NMOS array (two) and the vdd well (one) cleared them. The own LU.b margin (make rules) is now 11.6 um on the OTA and 10.3 um on the CMFB.

nBuLay in the n-tap PCell
  The kit's ntap1 carries nBuLay, whose spacing rules (NBL.c 3.2 um between nets, NBL.d 2.2 um to other wells) failed between the five separate wells of the sense cell.
  The cell's well taps are drawn as Activ, contacts and Metal1 without nBuLay, and LVS still sees each well tied to its net.

Unconnected finger of p3
  The gate line of p3 ended at its last finger, and LVS counted eight PMOS against seven. A Metal1 strap now joins the last strip.

Wire loads back in the sense cell
  The mirrored sink brought the five wire-load capacitors back into the sense cell's schematic, and LVS of the drawn CMFB refused them as ideal elements (80 of them over the two strings).
  They were dropped again from the sense cell, as for the first drawn cell. The feedback cell keeps its own.

Narrow joint at the shared substrate tie
  The sources of xnd and xsnk met the middle tie on a 0.2 um bar that overlapped the tie's Metal1 by only 0.12 um at one corner (32 M1.a markers).
  The bar now lies wholly within the tie's height, and both source strips reach down to it.

Metal1 area at the 0.3 um source
  The via on the vdd strip of xsrc, whose fingers are 0.3 um wide, left about 0.06 um2 of Metal1 against the 0.09 um2 of M1.d (16 markers).
  A 0.3 x 0.34 um Metal1 pad now spreads over the neighbouring gates, and the s1 line above moved up by 0.05 um to keep its space.

Wells of different nets 1.62 um apart
  The first sense cell had its s1 and d1 ties 1.62 um apart against the kit's NW.b1 of 1.8 um, in 16 places. signoff's DRC runs the kit's deck without the connectivity rules that hold NW.b1, so it passed.
  The redrawn cell keeps at least 1.82 um between wells of different nets, measured on the merged NWell.

Pin box longer than its trunk
  The cmc and vcp trunks had a single connection each, shorter than their pin box (Pin.f_M3). Every trunk is now at least 1.5 um long.

Inner node names of the extracted CMFB
  The schematic names a sense cell's node xrp.xc1.m and the extracted netlist xrp_xc1_m. signoff renames such probes only under an instance of the drawn cell at the deck's top level, and the amplifier benches place it two levels down (xfe.xamp.xcmfb).
  The guesses written with {vref} on the schematic names stopped every frontend testbench on the extracted CMFB with a .nodeset syntax error, because ngspice skips a guess on a missing node only when its value is a plain number.
  Without those guesses the schematic thd testbench fell back to a transient operating point at tt.
  The guesses now come from benches/cmfb_guesses.sp, written by benches/cmfb_guesses.py in both spellings as plain numbers for each corner's vref, so the missing spelling is skipped in either netlist. The schematic's spelling later moved into the IP's own guesses (Operating point in an integrator's deck).
  The thd testbench then ran at slow_cold and tt on the extracted CMFB with no fallback.

Device names of the extracted OTA
  The operating testbench read saturation voltages and currents from the OTA's devices by name, which the extracted netlist renumbers, and all 31 runs at tt failed.
  It now reads one replica finger for each device, held by voltage-controlled sources at that device's own terminal voltages and fed from a supply of its own.
  On the schematic the replicas give the old figures within 0.1 mV.
  A first version fed the replicas from vdd, which raised the supply current figure from 18.35 to 18.86 uA.

Gain testbench resting at the rail
  At fast_hot the OTA gain testbench's common-mode servo, unclamped, drove cmc to 36.7 V and both outputs to vdd, which gave -5.0 dB.
  The servo is now clamped to the supply and the OTA's nodes are seeded, and the testbench gives 66.0 dB there.

One device a finger in the extracted netlist
  Magic extracts every finger as a device, so the OTA came out as 353 devices and the CMFB as 394, against 21 and 151 once parallel fingers are merged.
  The thd testbench took about 90 s a run at slow_cold against about 17 s on the schematic, which would have put the CI run far past 30 minutes.
  make extracted now merges each device's parallel fingers (kagbioamp.fingers, which sums widths, finger counts and the drain and source areas and perimeters) and keeps every wiring capacitor, and the main configuration names that netlist as its extracted view. signoff checks that it matches the schematic and holds Magic's capacitance.
  The nominal slow_cold thd run gave cm_mvpp 3.156 mVpp in 38 s against 3.163 mVpp with one device a finger.

Gate current of the extracted pair
  The extracted pair draws a net gate current of 16.4 pA at tt against 15.2 pA on the schematic, so the drop across the feedback pseudo-resistor rises from 21.4 to 25.5 mV.
  Extracted devices carry pre_layout=0, whose shorter overlap tunnels less against the channel's gate current.
  The same change lowers the gate shot noise, and the noise at fast_hot falls from 4.32 to 4.11 uVrms.
  No change was made, and the tail and swing margins on the extracted OTA are 2 to 3 mV lower at slow_cold.

Model failures
--------------

These were met while fitting the Verilog-A model (kagbioamp.model) and sweeping it (make thd-sweep).

Output conductance not a straight line
  The OTA's open-loop gain against the output level, with both outputs held together by the testbench's servo, runs from 1535 at vref - 0.24 V to 2959 at vref + 0.30 V at tt, and a conductance with one slope missed it by 6.3 % within +/-0.25 V.
  The model now draws the output conductance as a cubic in the level plus a soft knee on either side, fitted to the points whose gain is above an eighth of the gain at vref, and the fit must stay within 5 % inside +/-0.25 V.

Model THD far under the transistors'
  With linear pseudo-resistors the model gave 0.012 % at 800 mVpp and 1 kHz at tt against 0.086 % on the transistors, and 31 times less at slow_cold, while its common mode moved by 0.13 mVpp against up to 3.16 mVpp.
  A DC sweep of the feedback pseudo-resistor shows a current that limits near 0.12 nA, so at 0.2 V across it the current is already compressed by a quarter. At 1 kHz that current is about f_L/f of the feedback current, and its third harmonic reaches the output.
  The model now carries each pseudo-resistor as Ip tanh(V/Vp)(1 + skew V), and the sense node's static shift against a differential output as a (cosh(vd/v0) - 1), which settles through the sense capacitor over its pseudo-resistor. The spot check then gave 0.070, 0.089 and 0.113 % against 0.086, 0.103 and 0.138 % (tt, slow_cold, fast_hot).

Pseudo-resistor junction at slow_cold
  The feedback pseudo-resistor's current jumps from 0.12 to 0.22 nA between 0.36 and 0.40 V across it at slow_cold, where a junction of the string starts to conduct, and the tanh fit missed by 36 %.
  The fit now runs over +/-0.3 V, which covers 1.2 Vpp of differential output.

Sense shift turning over at fast_hot
  At fast_hot the sense node's static shift rises to 2.1 mV at 0.7 V of differential output level and then falls to -30 mV at 0.9 V, which no even function of one shape follows.
  The rectification is fitted up to 0.6 V (1.2 Vpp), and the sweep's common-mode figures beyond that are an extrapolation.

Noise integrated short of 7.2 kHz
  ngspice's decade sweep of the noise analysis stops on its last whole step, 10^(77/20) = 7079.46 Hz, so the noise testbench integrated from 1 Hz to 7.08 kHz instead of 7.2 kHz.
  A second noise run over 7079.46 Hz to 7.2 kHz is now added in quadrature, which raised the figure at tt from 3.764 to 3.776 uVrms.

Plot and data grids
  ngspice spaces ac points so that the sweep ends on its stop frequency, but noise points by whole steps, so the gain and noise grids differed (1.12226 against 1.12202 Hz at the second point). The noise testbench now interpolates the gain of a finer ac run onto the noise points for the saved density.
  The OTA layout picture came out at 288 kB with the kit's stipples, and it is reduced to 64 colours (40 kB).
