Design review
=============

The plan was reviewed against the specification before the first circuit was drawn, by reviewers who had no part in it and who worked concrete cases through it.
A second review later read the plan alone, without simulation.
Each case below held for the plan as it was written.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Settle ties xp and xn to vref and shorts the outputs through the sense gates, so nothing stores the OTA offset. At release each output moves by (C1 + C2)/C2 times the offset, and the pseudo-resistor removes it only over seconds.
     - blocks settle_mismatch
     - Two-step release from the one pin. The vref and sense gates open first and the OTA auto-zeroes as a unity follower, the C2 gates open at least 50 us later.
     - startup with 30 seeds (diff_20us_mv, diff_1ms_mv); startup at slow_cold
   * - At slow_cold with vref at vdd/2 a narrow pair needs 0.47 to 0.51 V of source-gate voltage, which leaves the tail 0.03 to 0.07 V.
     - blocks every row at slow_cold
     - vref at 0.45 vdd in the corners, a wide fingered pair (100 x 4 um in 5 um fingers, 0.40 V at 2 uA at slow_cold).
     - operating (vsg_pair_mv, tail_vsd_mv, tail_vdsat_mv) at every corner
   * - The noise budget counted the sinks at 20 % of the pair, and its per-device figures came from a bench that measured only the gate node.
     - blocks noise
     - Budget rebuilt from channel and gate-current runs. The row is expected to stay unmet on the first cut, and the noise bench prints each device's share.
     - noise at every corner (share_* and mechanism_* figures)
   * - The pseudo-resistors spread by 20 times to fast_hot and 45 times to slow_cold. Their nonlinearity costs THD where f_L is high, and the pair's gate current through the highest resistance eats the pair's headroom.
     - eats THD margin, threatens slow_cold bias
     - Four cells in series, each of two back-to-back elements whose gate is set from a replica diode and rides on the cell's middle node. The DC drop from outn to xp is a row of its own (input_drop, 50 mV at slow_cold).
     - ac flow_hz, thd, operating xp_drop_mv
   * - The block diagram put xp on the OTA's minus input with C2 from outn, which makes both loops positive. An AC gain run cannot see it.
     - blocks every transient row
     - Sign convention stated in the OTA subcircuit. The loop bench checks each loop's sign before it prints a margin, and a planted fault swaps the OTA outputs.
     - loop at every corner; fault swap_ota_outputs
   * - The CMRR budget left out the signal gain and the OTA's own rejection, which falls to about 30 dB where the tail is in triode.
     - row at risk where the tail starves
     - Budget on the tail's output conductance and the pair's and controlled sources' mismatch; long-L tail kept out of triode.
     - cmrr with 30 seeds
   * - With a 1 uA error tail and a 1:1 mirror, 0.1 uA of common-mode current imbalance moves the output common mode by 14 mV.
     - likely blocks settle_mismatch
     - 2 uA error tail and one consistent list of currents (see the last case); matched fingers and cascoded references for the mirrors.
     - cmfb (cm_shift_mv); startup with 30 seeds
   * - The settle gates have only 0.5 to 0.6 V of drive at slow_cold, where short-channel thresholds reach 0.68 V.
     - blocks the auto-zero step at slow_cold
     - NMOS gate devices with L of 1 um or more, where the kit's threshold is near 0.2 V.
     - fbnet (ron_kohm) at slow_cold; startup at slow_cold
   * - The load budget left out part of C2, Cc and the wcs capacitors.
     - eats bandwidth margin
     - Budget with 5.4 pF of load.
     - ac fhigh_hz at every corner
   * - The input pair's gate current (tens of pA) flows through the feedback pseudo-resistor. A resistance high enough for f_L under 5 Hz would drop volts across it, and a tenth of the current left over drifts xp after release until the tail collapses.
     - blocks slow_cold bias; sets f_L
     - Pseudo-resistors with a bias-set resistance (1.6 GOhm at slow_cold), sized for the 50 mV drop there. f_L is then set by the gate current and lies near 45 Hz, so the highpass stretch row stays unmet.
     - operating (xp_drop_mv, xp_vref_mv) at every corner; row input_drop
   * - The error pair's gate current at the sense node has no budget. Through the sense pseudo-resistors it moves the output common mode after the 1 ms check.
     - clips the output within seconds in use
     - Small error pair (4 um2 per device, under 1 pA) and sense elements built from the same bias-set cells. Row of 30 mV for the output common mode at the DC operating point.
     - operating (cm_dc_mv, vs_vref_mv); row cm_operating_point
   * - A pseudo-resistor of elements in one direction rectifies the signal and shifts the output common mode by tens of mV, too slowly for a few cycles of a transient to show.
     - hides a CM wander from cm_mvpp
     - Back-to-back elements with an odd I-V in every pseudo-resistor. The THD post script counts the shift of the mean common mode from the quiet level in cm_mvpp.
     - thd (cm_mvpp); fbnet (rect_pa, rect_shift_mv)
   * - The CMFB mirror currents did not fit the OTA branch current: with k = 2 from a 1 uA diode the controlled sources alone exceed the 0.5 uA branch.
     - CM accuracy or noise budget wrong
     - One list, k defined as output over input: tail 4 uA, pair 2 uA each, sinks 3.5 uA, branches 1.5 uA made of 0.5 uA fixed and 1 uA controlled, error tail 2 uA, cmc diode 1 uA, k = 1. The common-mode transconductance is then about 14 uS, or 7 mV for 0.1 uA of imbalance.
     - cmfb (cm_shift_mv); operating (cmc_share_pct); noise shares

Review of the first circuit
---------------------------

A reviewer read the landed netlists and testbenches and ran them with mismatch at every corner.
Each case below was seen in a run.
The locked limits now hold vref at exactly 0.45 vdd, run the mismatch rows at all three corners and add cm_excursion_mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The sense strings mismatch (0.74 and 1.29 nS at fast_hot seed 11, against 6.3 nS for 1 pF at 1 kHz), so cm_mvpp reaches 18.2 mVpp at fast_hot, 11.8 at tt and 13.4 at slow_cold.
     - blocks cm_excursion over mismatch
     - Eight sense cells a string and Cc of 2 pF. The worst of 30 seeds is now 3.77 mVpp at fast_hot and 2.08 at tt. slow_cold gives 5.07 mVpp because the cells next to an output lose their bias at the bottom of the swing, which stays pending.
     - thd with 30 seeds at every corner (cm_excursion_mismatch); the long signal run (cm_long_mvpp)
   * - Operating points fall back to a transient one in some seeds, which lands off the DC solution (cmrr at slow_cold seed 29 gave 4.65 dB) and sets an absurd thd drive.
     - can flatter or fail any AC row
     - Operating point guesses from vdd and vref in every testbench, a DC sweep of settle in the operating testbench, and a post step that voids a run whose log shows the fallback.
     - cmrr and thd with 30 seeds at every corner; runcheck tests
   * - At slow_cold the outputs reach 0.285 V, where the NMOS cascode has 91 mV against a saturation voltage of 104 mV.
     - eats cm_excursion and THD margin
     - Long sinks at W/L 0.2, a deep weak inversion cascode and a local cascode bias. The lowest saturated output now clears vref - 230 mV by 21 mV at slow_cold over 30 seeds. The cm excursion's trend with vref did not change, because the sense cells, not the cascode, set it.
     - operating with 30 seeds at every corner (swing_low_margin)
   * - input_drop is judged at slow_cold only, where the drop is smallest (56.2 mV at tt, 67.7 mV at ff and 0 C).
     - eats the tail's headroom
     - The row is replaced by the tail's margin over saturation at every corner over 30 seeds, at least 30 mV, which covers the inputs' rise of 8.6 mV under a full-scale signal. The drop is still printed.
     - operating with 30 seeds at every corner (tail_margin); the long signal run

Review of the reworked OTA and CMFB
-----------------------------------

The OTA was rebuilt for noise and swing (a 4 uA pair at L = 2 um, long sink and top-source units, its own sink reference and cascode bias fed from vbp), and the CMFB sense network was rebuilt against mismatch.
One reviewer who had no part in the work got the specification and a description of the changed plan with its simulated budgets, and worked cases through it with small decks of the kit's devices.
The review ran after the first cut of the change was simulated and before it landed.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Current noise at xp and xn (the feedback pseudo-resistors and the pair's gate tunnelling) refers to the input as i/(2 pi f C1), and ngspice's input-referred total from 1 Hz gives 4.5 to 6.6 uVrms for the pseudo-resistors alone.
     - would fail noise at every corner
     - Not adopted. The input-referred total divides by the gain, which falls below f_L (48 to 94 Hz), so it counts noise that never reaches the outputs. We refer the output noise to the input by the midband gain, as the reference design does for its measured figure, and the noise testbench includes the pseudo-resistors and the pair's gate shot noise in it.
     - noise at every corner (mechanism_gate_pct, shares)
   * - The sink reference's cascode cannot saturate, because the reference drain sits at the sinks' drain voltage and the cascode's Vds is the sink's Vgs less that voltage. At ff and 70 C it has 31 mV against 127 mV, which costs about 75 nA a side and an estimated 6.5 mV of output common mode.
     - low, eats the settle and operating point budgets
     - No change. The common-mode loop absorbs it, and the output common mode at the operating point is under 0.1 mV at fast_hot and at most 8.2 mV over 30 seeds at slow_cold.
     - operating (cm_dc_mv) at every corner and over seeds; crossings
   * - At 70 C and 1.08 V the lowest output that keeps the NMOS cascode saturated is 286 to 288 mV, against the 256 mV that vref - 230 mV asks for.
     - low, THD and cm excursion at that crossing
     - Confirmed by the crossings run (swing_low_margin -30.4 mV at ff, 70 C, 1.08 V). Not mended yet, and listed as pending.
     - crossings (swing_low_margin)
   * - The common-mode excursion from sense-string mismatch grows toward the sense corner (24 to 47 Hz): at the amplifier's own lower corner it is 89 mV times the strings' conductance mismatch, over 5 mVpp past 5.6 % mismatch.
     - risk at low signal frequencies, no binding row
     - No change. The specification holds the excursion at 1 kHz.
     - none yet

Found sound by the reviewer: the sinks' margin, the pair's source-gate voltage, the tail's margin with the input shift, the CMFB tail at ss and 0 C (20 mV over saturation), the error pair's gate current (under 1 pA), the cmc pole against the common-mode crossover, the top of the swing, the sense settle gates, the start-up of the local sink and cascode bias, and the pseudo-resistors' compression at 1 kHz.

Review of the rail-to-rail cells
--------------------------------

Runs of the landed amplifier under real use (artifacts, a fresh clone) found the first four cases below, with the crossings run's output range.
The pseudo-resistor cell was then changed so that its sink mirrors its follower, and one reviewer who had no part in the work got the specification and a description of the changed plan.
The reviewer rebuilt the cell from its sizes in small decks of the kit's devices, and the last five cases are that review's, each checked afterwards on the whole amplifier.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - A 100 mV, 100 us differential pulse with settle low left the output common mode 199.6 mV off vref at slow_cold and 53.5 mV at tt. With an output at a rail the cell's follower had no headroom above m, the fixed sink kept its current, g followed vdd, and a cell carried up to 588 times its limit.
     - real-use fault, untested by any row
     - The sink under the chain mirrors the follower, so a cell near a rail carries less, never more (at most 1.28 times its limit over a rail-to-rail sweep). The common mode after the 100 mV pulse is still 34.7 mV off at slow_cold, see the fifth case below.
     - artifact and cell at every corner
   * - ``make record``, the README's main command, failed on a fresh clone, because the bench targets did not build the extracted netlists, and CI never ran it.
     - blocks first use
     - Every bench target depends on the extracted views and the model, and CI runs ``make record`` on its clean clone before the tests.
     - .ci/run
   * - The sense cells next to an output lose their bias at the bottom of the swing at slow_cold, rectify and walk the output common mode (cm_excursion_mismatch 5.59 mVpp).
     - blocked cm_excursion_mismatch
     - The mirrored sink needs about 0.1 V where the cascoded one needed 0.2 V, and cm_excursion_mismatch is now met. The sense cells still miss 50 mV of margin at vref - 230 mV at slow_cold, because swing, source-gate voltages and saturation voltages need 1.12 V against 1.08 V, and that row stays pending after three attempts.
     - thd with 30 seeds at every corner; cell with 30 seeds (sense_margin); crossings
   * - At ff, 70 C and 1.08 V the saturated output range was 30.4 mV short at the bottom and 2.9 mV short at the top.
     - own swing rule missed at a crossing
     - PMOS cascodes at L = 2 um mend the top (14.2 mV over). The bottom stays 30.4 mV short after three attempts, because the kit's NMOS does not saturate below about 123 mV at 70 C, and it stays pending.
     - crossings (swing_low_margin, swing_high_margin)
   * - After one end of a sense cell steps to a rail, its floating reference lags for tens of us and the cell carries up to 16 times its limit. In a replica of the sense network the sense node then sat 34 to 46 mV above vref at slow_cold.
     - blocks the artifact common-mode row at slow_cold
     - Confirmed on the amplifier: the string from the output at the upper rail is pumped near vdd and stays there for ms, where the follower has no headroom and the cells are weak. A sense cell without the drain follower pc left 5.5 mV but leaked enough at fast_hot to move the common mode 24.4 mV, so it was not kept. The row stays pending, and settle must blank stimulation.
     - artifact at every corner
   * - At power-up from zero at slow_cold the sense cells' middle nodes are pumped to 0.89 to 0.96 V and recover only after about 0.8 ms.
     - threatens the settle row
     - No change. Settle shorts each string's ends to the outputs, which are driven, and the start-up testbench with 30 seeds at slow_cold meets the settle row.
     - startup with 30 seeds at every corner (settle_mismatch)
   * - At fast_hot the followers run at 70 to 80 mV of source-gate voltage, so the fail-safe is marginal, and the reviewer's rebuilt cell reached 1.8 to 2.1 times its limit at the rail.
     - low, a risk rather than a shown failure
     - The cell testbench on the project's cell gives at most 1.28 times the limit at fast_hot and 1.23 at ff, 70 C and 1.08 V.
     - cell at every corner and at the crossings
   * - The pc device of the sense cell also drops to about 27 mV of drain-source voltage at vref - 230 mV at slow_cold, not only the sink.
     - low, the plan misstated the shortfall
     - The cell testbench counts pc with the source, follower and sink.
     - cell (sense_margin)
   * - The DC cell testbench cannot see the dynamic case above, and the sense margin row fails at slow_cold whatever the cell.
     - test gap
     - The artifact testbench carries the dynamic case at every corner. The sense margin row is still printed at every corner, where it tells cells apart at tt and fast_hot.
     - artifact; cell

Found sound by the reviewer: no zero-current state of the mirror loop from any start, the mirror loop's gain under unity at every frequency and corner, the mismatch of the split (about 8 mV of gate bias a sigma), the cells' leakage into the strings (at most 4.1 pA a feedback cell at fast_hot), the reference's noise, and the DC charge into the sense node with the outputs at opposite rails.

Review of the low-frequency corner
----------------------------------

The low-frequency corner was lowered by doubling C1 and C2 and halving the feedback cells' current, after three attempts of different kinds (Design failures, section Low-frequency corner).
The feedback cell's NMOS mirror was enlarged for mains rejection at the same time.
The first four cases below are the plan's own, found before the work, with the runs that now cover them.
One reviewer who had no part in the work then got the specification and a description of the changed plan, and worked cases through it with small decks of the kit's devices. The last six cases are that review's, each checked afterwards on the whole amplifier.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - CMRR at 50 Hz was 46.2 dB worst of 10 seeds at slow_cold (72.3 dB at 1 kHz on the same seed), because the feedback strings' mismatch converts mains common mode where their conductance is near the admittance of C2.
     - real-use fault, untested by any row
     - An own row at 50 Hz over 30 seeds at every corner. The conversion goes as f_L times the strings' mismatch, so the lower f_L helps, and the feedback cell's NMOS mirror, whose mismatch sets most of the spread of Is, has 16 times its former area. In the signoff run of 62911fe CMRR at 50 Hz is at least 68.4 dB (fast_hot sample 4), against 46.3 dB before on the schematic.
     - cmrr with 30 seeds at every corner (cmrr_50hz)
   * - A drop of 120 mV across the feedback pseudo-resistor would leave the tail about -7 mV under signal at slow_cold.
     - blocks every row at slow_cold if built
     - The kept circuit's drop is 44 to 49 mV nominal at the three corners, and the tail keeps at least 47.3 mV (slow_cold sample 26, signoff run of 62911fe) over 30 seeds at the operating point. The long signal run lasts 8.5 s, five of the inputs' common-mode time constant, and leaves the tail 44.4 mV over saturation under signal after the inputs rise by 13.5 mV (nominal, schematic). The outputs' common mode settles 5.45 mVpp from its quiet level in that run, which is pending (Range crossings).
     - operating with 30 seeds at every corner (tail_margin); make shift
   * - The plan's f_L figures were chords. In incremental conductance the drop-limited route gives 10.2 Hz at tt and 17.7 Hz at fast_hot, and the latter breaks the noise row.
     - breaks noise at fast_hot
     - Budgeted in G = Is (1 - r^2) / (2 N U_T). Doubling C1 halves the gate noise, so fast_hot holds the noise row at 4.38 uVrms with f_L at 19.8 Hz. Is stays at least four times the pair's net gate current nominally at every corner (64 / 67 / 119 pA against 10.6 / 14.4 / 50.7 pA).
     - ac and noise at every corner; cell; operating (pair_ig_pa)
   * - A longer pair at the same area raises its source-gate voltage by about 85 mV at slow_cold and leaves the tail about -11 mV.
     - blocks slow_cold if built
     - Not built.
     - operating with 30 seeds at slow_cold
   * - Referred to the input point by point through the high-pass gain, as ngspice's input noise does, the pair's gate shot noise does not fall with f_L, and at fast_hot it alone is 5.5 to 6.3 uVrms over 1 Hz to 7.2 kHz.
     - blocks the noise row if that referral is meant
     - No change. The noise testbench integrates the output noise over 1 Hz to 7.2 kHz and divides it by the midband gain, the usual way to refer an amplifier's noise to its input, on which the plan's budget was also made. Below f_L a point-by-point referral divides by a gain that falls to nothing, so the two differ only in the band below the corner. The datasheet says which referral its figure uses.
     - noise at every corner
   * - The plan's drop law, with the reviewer's rebuilt cell (Is 52 / 58 / 74 pA), does not give the plan's drops, and the pair's net gate current changes sign between tt and fast_hot and moves by about 0.8 pA per mV of its drain voltage at fast_hot. The ff, 70 C, 1.08 V crossing gave +45 pA in a single-pair deck.
     - eats margin
     - The drop is read from the whole amplifier (xp_drop_mv) rather than computed, and the project's cell gives Is of 64 / 67 / 119 pA. ``make crossings`` on the schematic of 62911fe gives -1.5 pA of net gate current and 6.6 mV of drop at ff, 70 C and 1.08 V, with the tail 244 mV over saturation, and the least tail margin of the crossings is 57.9 mV (ss, 0 C).
     - operating with 30 seeds at every corner; crossings
   * - The 8.5 s signal run costs about an hour, and THD over 30 seeds could not run for 8.5 s each.
     - CI time
     - No change needed. The THD and excursion rows run a few ms from the operating point, and the long run is a make target outside CI, recorded in the crossings note.
     - make shift
   * - The plan wrote that the chain carries twice the follower's current, but the sink has half the diode's W/L.
     - plan misstated
     - The sink's length is twice the diode's so that it passes about the diode's current where the diode runs at one or two UT at fast_hot. The cell's comment and the datasheet state the sizes as they are.
     - cell at every corner
   * - The plan's numbers did not show that CMRR at 50 Hz reaches 50 dB, since the old 46.3 dB implied a second conversion term besides the strings.
     - risk
     - Measured on the whole amplifier with 30 seeds at every corner: at least 68.4 dB at 50 Hz and 89.3 dB at 1 kHz in the signoff run of 62911fe..
     - cmrr with 30 seeds at every corner (cmrr_50hz)
   * - Mains common mode reaches the inputs almost whole (C1 against C1 + C2), and the tail has 62 mV at slow_cold. Doubling C1 also doubles the conversion from an imbalance of the electrodes' own capacitance (10 % of 10 nF gives about 47 dB).
     - risk
     - 100 mVpp of 50 Hz common mode at both electrodes at slow_cold (``make mains`` on the schematic of 62911fe) leaves the tail 8.9 mV over saturation at the peaks, the outputs' common mode within 4.1 mVpp and 0.02 mVpp of differential output. The datasheet states that limit and the input capacitance, so that the electrode imbalance can be budgeted at system level.
     - make mains, outside CI

Found sound by the reviewer: the capacitors' values and area (C1 432.3 pF, C2 4.008 pF, 0.581 mm2), their mismatch, the gain with the electrode divider, the input pole at 38.4 kHz, the strings' matching over 30 seeds, the cell's current with one end swept from vss to vdd (at most 1.30 at fast_hot), the release ramp of I_g / C2, an artifact's residual of Is times 100 us over C2 (3.0 mV at fast_hot), and the cost of the artifact windows.

Review of the views for the integrator
--------------------------------------

The amplifier was tried from an integrator's side: instantiated under another name in a plain deck, loaded with the kit's models as the kit documents them, given a model card, and drawn in xschem.
No part of the circuit changed.
The IP's subcircuit gained its own operating point guesses and the parameter vsupply that scales them, so the first case is also the plan's entry 17.
The other cases were found while the views and their check were built, each shown on a copy before it was mended.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - A plain operating point of the IP in an integrator's deck fell back to a transient operating point, which stops short of the DC solution, unless about 110 guesses tied to the testbench's instance names (xfe.xamp) were given. Loading the PSP OSDI and making a model card were not documented, and the model-card command failed outside make because the system's Python has no scipy.
     - blocks integration
     - The guesses live inside the subcircuit kagbioamp on its own nodes, and ngspice prefixes them with the instance's name. They scale with vsupply (default 1.14 V, the middle of the supply range), which the testbenches set to the corner's vdd so that their guesses are those of before. The IP then finds its operating point with a plain .op under any name. Plain ngspice decks of the schematic of 86d6323 found it without a fallback in each of 25 cases: at the three corners, at ss with 0 C and 1.32 V and at ff with 70 C and 1.08 V, each with the inputs through 10 kOhm to vref, driven directly, with vref at 0.5 V, with vref through 1 kOhm and with settle high, and in eight more at the other ends of the supply and temperature ranges at tt, ss and ff. The datasheet says how to load the kit's models and the PSP OSDI, the three model cards are committed with their generator (make cards), and the package is installed into build/venv, so its commands run from any directory.
     - integrator at every corner (integrator_operating_point); tests/test_cards.py runs the model's example deck
   * - With the kit's mismatch at slow_cold a plain .op of the IP still falls back to a transient operating point in 5 of 30 seeds of the schematic (more with every other vsupply tried between 1.08 and 1.26 V, and 3 with a sweep of settle from 1 V to 0 V in 10 mV steps).
     - mismatch runs of an integrator's own deck at the slow corner
     - A procedure instead of a circuit change: settle is walked down from 1 V in 2 mV steps by a dc sweep, and its last point is the operating point. ``make integrator-mismatch`` on c1cee8c found it in all 90 runs of the schematic (30 seeds at each corner), with both outputs within 17.1 mV of vref. The datasheet gives the procedure. The project's own testbenches keep their seeded operating points.
     - make integrator-mismatch, outside CI
   * - The kit's netgen setup deletes the finger count ng of every MOSFET before it compares, so a schematic drawn with a wrong finger count matched the SPICE.
     - hides a sizing slip from the views check
     - The project's netgen setup (xschem/netgen_setup.tcl) runs the kit's and restores ng as a compared property, and stops if the kit's file no longer deletes ng where it is expected to.
     - make views; tests/test_views.py with views_fbnet_fingers.patch
   * - xschem writes an empty subcircuit for a symbol whose schematic is missing, without a warning, and netgen then matched the parent.
     - hides a missing view
     - The check fails an empty subcircuit and a cell that is missing under the top.
     - make views; tests/test_views.py
   * - netgen evaluates an expression such as {noisy} with the parameter's default, drops a current source's value and compares only the value of a resistor or capacitor, so the testbench front end matched with a wrong bias current or a missing parameter.
     - hides a slip in the testbench front end
     - The check turns each expression into a plain word, and each current source and each resistor or capacitor with parameters into a cell whose parameters netgen compares exactly.
     - make views; tests/test_views.py
   * - netgen pairs ports by name, so a symbol whose pins are in another order than the SPICE subcircuit's would match, while an instance of it in a netlist would connect the wrong nets.
     - wrong connection in an xschem netlist
     - The check compares each drawn cell's port order with the SPICE subcircuit's.
     - make views; tests/test_views.py
   * - Opened or exported in xschem, the kit's symbols warn that 16 devices are longer than their 10 um range, which the kit's PCell technology file also gives as the largest L of an sg13_lv MOSFET: the OTA's tail, top sources, feed devices, sinks and sink reference (12 and 20 um), the CMFB loads (12 um), the bias block's PMOS reference (12 um), the sense cell's sink (16 um) and the feedback cell's NMOS mirror (32 and 64 um). The PSP model cards carry no length bin, so every figure on those devices rests on the model's extrapolation past the kit's range. The drawn OTA and CMFB pass the kit's DRC and LVS with them.
     - risk, not shown as a failure
     - Not mended. Series stacks of units of at most 10 um would keep each device in range, and they change the drawn OTA and CMFB. It stands in signoff/pending.
     - xschem's symbol check (not a netlisting error, so make views does not see it)

The views' check, ``make views`` in CI, netlists each of the twelve schematics in xschem/ with xschem in batch mode and compares it with the SPICE subcircuit of the same name in netgen: every cell of the four blocks, the whole IP, the electrode and the testbench front end.
It compares each MOSFET's w and l within 1 % and ng exactly, each cmim capacitor's area and perimeter within 1 %, the ideal capacitors' and resistors' values within 1 %, and the bias source and the electrode's parameter exactly, and it fails on anything but a unique match.
Three planted slips, each a patch to a copy of one schematic (two swapped pins of an OTA sink, a fbnet bias device with one finger too few, a CMFB cell device 3 % too narrow), each fail that schematic and every one above it.
