Range crossings and the inputs' shift under signal
==================================================

The locked corners hold every row at tt, slow_cold and fast_hot.
The specification's ranges also allow combinations that none of those three covers, so we run each block's shortest testbench once at five more corners.
These runs stay outside CI, in crossings/kagbioamp.toml, and ``make crossings`` starts them.
A second configuration beside it, crossings/shift.toml, holds the long transient of the whole amplifier under a full-scale signal, run by ``make shift``.
Both use the schematic with its estimated wire loads, and every run passes through the same log check as the CI testbenches, so a run whose operating point fell back to a transient one gives no figures.

Corners
-------

vref is 0.45 vdd at every corner.
No kit resistor sits in the IP, so the passives' corner moves only the cap_cmim values and leaves every DC figure unchanged.

=========================== ======= ========= ====== ============
Corner                      Devices Supply    Temp   Passives
=========================== ======= ========= ====== ============
ss_cold_typical_passives    ss      1.08 V    0 C    typical
ff_hot_low_supply           ff      1.08 V    70 C   typical
ff_cold                     ff      1.32 V    0 C    typical
ff_hot_wcs_passives         ff      1.32 V    70 C   wcs
ss_cold_bcs_passives        ss      1.08 V    0 C    bcs
=========================== ======= ========= ====== ============

Results of the crossings
------------------------

Command: ``make crossings``, that is ``signoff sim crossings/kagbioamp.toml operating cmfb fbnet startup --corner ss_cold_typical_passives,ff_hot_low_supply,ff_cold,ff_hot_wcs_passives,ss_cold_bcs_passives``.
All 20 runs completed, none fell back to a transient operating point and none stopped on a timestep.
Only the two slow fbnet runs needed gmin stepping, in the settle-gate sweep.

The tail margin is tail_vsd_mv less tail_vdsat_mv of the operating testbench.

=========================== ===== ======== ====== ======== ======== ======== ======== ======== ======
Corner                      cm_dc xp_drop  tail   cm_shift drop     ron      delay    settle   supply
                            (mV)  (mV)     margin (mV)     fbnet    (kOhm)   (us)     (mV)     (uA)
                                           (mV)            (mV)
=========================== ===== ======== ====== ======== ======== ======== ======== ======== ======
ss_cold_typical_passives    3.08  28.5     31.9   7.88     32.3     113.2    82.4     1.88     12.66
ff_hot_low_supply           6.47  **57.1** 115.4  9.72     **63.1** 43.7     81.2     6.26     12.81
ff_cold                     10.57 **66.7** 208.7  7.59     **88.8** 24.1     96.9     9.06     12.92
ff_hot_wcs_passives         11.41 41.9     257.3  9.50     47.5     28.1     106.0    10.22    12.94
ss_cold_bcs_passives        3.08  28.5     31.9   7.88     32.3     113.2    74.2     1.86     12.66
=========================== ===== ======== ====== ======== ======== ======== ======== ======== ======

The rows of the crossings configuration and their outcome:

=================== =========================================== ============ ======================================
Row                 Figure                                      Limit        Outcome
=================== =========================================== ============ ======================================
cm_operating_point  operating.cm_dc_mv                          at most 30   met, worst 11.4 mV
input_drop          operating.xp_drop_mv                        at most 50   **missed**, 66.7 mV at ff_cold
network_drop        fbnet.drop_mv                               at most 50   **missed**, 88.8 mV at ff_cold
settle              startup.settle_mv                           at most 30   met, worst 10.2 mV
gate_resistance     fbnet.ron_kohm                              at most 500  met, worst 113.2 kOhm
release_delay       fbnet.delay_us                              at least 50  met, shortest 74.2 us
supply (stretch)    startup.supply_ua                           at most 25   met, worst 12.9 uA
=================== =========================================== ============ ======================================

The drop from outn to xp misses at both fast corners with typical passives.
The drop is the pair's gate current through the pseudo-resistor.
At ff and 0 C the pseudo-resistor is as slow as at ss and 0 C (1.95 GOhm against 1.62 GOhm in the fbnet testbench), while the gate current is about twice as large (45 pA against 20 pA, drop over resistance), so the product peaks there.
The fbnet testbench's drop is larger than the amplifier's because its stand-alone pair sits at a fixed drain voltage of 0.25 V.
At ff the pair's source-gate voltage is only 0.26 to 0.31 V, and the tail keeps over 115 mV of margin, so the missed drop costs no headroom at these corners.
The drop eats headroom where the tail margin is smallest, which is ss at 0 C with 31.9 mV, and there the drop is 28.5 mV.
Both rows stay open until the gate current or the pseudo-resistance at ff and 0 C comes down.

The inputs' shift under signal
------------------------------

The pair's gate current biases the feedback pseudo-resistors off zero, and their current is odd in the voltage only around zero.
A full-scale signal across them therefore rectifies, and the inputs' common mode moves until the rectified current balances.
The shift testbench (benches/shift.sp) drives the whole amplifier from its DC operating point to 800 mVpp differential output at 1 kHz, with the input amplitude set from the testbench's own AC gain at that frequency.
The signal starts at 5 ms and lasts 2 s, five times the 0.4 s of the pseudo-resistor against C1.
The quiet level is the mean of 1 to 5 ms, and the shift is the mean over the last ten periods against it.

Command: ``make shift``, that is ``signoff sim crossings/shift.toml shift --corner slow_cold``, on the schematic.
The run took 11 minutes on one core (82,389 time points), converged its operating point without a homotopy and did not fall back.

============================================================ ==========
Figure                                                       slow_cold
============================================================ ==========
input amplitude (input_uvpp)                                 8086 uVpp
xp shift, mean of the last ten periods (xp_shift_mv)         +14.87 mV
xn shift, mean of the last ten periods (xn_shift_mv)         +14.87 mV
xp shift after 1 s (xp_shift_half_mv)                        +13.18 mV
drop from outn to xp under signal (xp_drop_signal_mv)        47.76 mV
drop from outp to xn under signal (xn_drop_signal_mv)        47.76 mV
tail margin before the signal (tail_margin_quiet_mv)         31.86 mV
tail margin, minimum over the last period (tail_margin_mv)   17.17 mV
============================================================ ==========

An exponential through the shifts after 1 s and 2 s gives a time constant near 0.49 s and a final shift near 15.1 mV, so the run ends within about 0.3 mV of the settled level.
This sits at the low end of the 15 to 26 mV that the fbnet testbench estimates (rect_shift_mv, 17.5 mV at slow_cold).
The inputs move up, so the pair's source rises and the tail loses about as much margin as the inputs move.
Under the signal the drop from outn to xp reaches 47.8 mV, close to the 50 mV that the quiet drop is held to, and the tail keeps 17 mV over its saturation voltage.
The shift was run at slow_cold only, where the margin before the signal is smallest.
