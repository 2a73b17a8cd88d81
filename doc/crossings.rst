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

Command: ``make crossings``, that is ``signoff sim crossings/kagbioamp.toml operating cmfb fbnet startup --corner ss_cold_typical_passives,ff_hot_low_supply,ff_cold,ff_hot_wcs_passives,ss_cold_bcs_passives``, on the schematic at commit 228e8a9, where the PMOS cascodes have L = 2 um.
All 20 runs completed, and none fell back to a transient operating point or stopped on a timestep.
A first run of the same command on the reworked OTA failed the fbnet testbench at both fast, hot corners, because its stand-in pair had its drain at 0.14 V and the transient's operating point fell back there.
The stand-in's drain now sits at 0.15 V, inside the range of the OTA's folding node (0.13 to 0.17 V).

The tail margin and the swing margins are those of the operating testbench.
A swing margin is the distance of the lowest (or highest) output that keeps every device of the branch saturated beyond vref - 230 mV (or vref + 230 mV).

=========================== ===== ===== ====== ====== ====== ======== ===== ====== ===== ====== ======
Corner                      cm_dc drop  tail   swing  swing  cm_shift drop  ron    delay settle supply
                            (mV)  (mV)  margin low    high   (mV)     fbnet (kOhm) (us)  (mV)   (uA)
                                        (mV)   (mV)   (mV)            (mV)
=========================== ===== ===== ====== ====== ====== ======== ===== ====== ===== ====== ======
ss_cold_typical_passives    3.32  21.6  82.6   22.7   52.8   8.21     24.5  113.2  82.4  2.69   18.21
ff_hot_low_supply           2.62  6.9   243.0  -30.4  14.2   10.11    12.8  43.7   81.2  3.69   18.50
ff_cold                     2.33  16.5  343.6  128.8  190.5  7.71     10.6  24.1   96.9  3.74   18.49
ff_hot_wcs_passives         0.46  48.9  414.8  75.1   141.0  9.74     57.5  28.1   106.0 1.36   18.64
ss_cold_bcs_passives        3.32  21.6  82.6   22.7   52.8   8.21     24.5  113.2  74.2  2.67   18.21
=========================== ===== ===== ====== ====== ====== ======== ===== ====== ===== ====== ======

After the pseudo-resistor cells were changed to mirror their follower's current, ``make crossings`` was run again on the schematic of commit 97348e9 with the cell testbench added.
Every row held as in the table above, except swing_low_margin at ff_hot_low_supply (-30.4 mV, unchanged): cm_operating_point at most 3.92 mV, tail_margin at least 83.5 mV, swing_high_margin at least 14.2 mV, settle at most 4.38 mV and supply at most 18.75 uA.
The cell testbench's rows at the crossings, from ``signoff sim crossings/kagbioamp.toml cell --corner`` with the five corners on commit e2e248f:

=========================== ============== ============ ==============
Corner                      sense_margin   cell_current cell_bias
                            (mV)                        (%)
=========================== ============== ============ ==============
ss_cold_typical_passives    -61.2          1.03         63.9
ff_hot_low_supply           25.1           1.24         9.9
ff_cold                     101.9          1.08         35.3
ff_hot_wcs_passives         27.2           1.28         10.0
ss_cold_bcs_passives        -61.2          1.03         63.9
=========================== ============== ============ ==============

The current stays within its 1.5 bound everywhere, and the sense margin and the gate bias miss where they miss at the locked corners (Design failures, sections Gate bias at the rail and Sense cells at the bottom of the swing).

After C1 and C2 were doubled and the feedback cells' current halved, ``make crossings`` was run again on the schematic of commit 62911fe.
All 25 runs completed, and none fell back to a transient operating point.

=========================== ===== ===== ====== ====== ====== ===== ====== ====== ======= ======= ======
Corner                      cm_dc drop  tail   swing  swing  drop  f_L    settle cell    cell    sense
                            (mV)  (mV)  margin low    high   fbnet fbnet  (mV)   current bias    margin
                                        (mV)   (mV)   (mV)   (mV)  (Hz)                  (%)     (mV)
=========================== ===== ===== ====== ====== ====== ===== ====== ====== ======= ======= ======
ss_cold_typical_passives    3.96  47.0  57.9   22.9   52.9   52.3  11.6   3.67   1.05    58.1    -61.2
ff_hot_low_supply           3.91  6.6   244.1  -30.4  14.2   16.9  17.1   4.02   1.24    31.1    25.1
ff_cold                     1.17  18.6  347.1  128.8  190.5  10.3  11.3   3.06   1.14    53.7    101.9
ff_hot_wcs_passives         1.30  71.3  438.0  75.1   140.9  83.5  14.6   1.55   1.28    30.1    27.2
ss_cold_bcs_passives        3.96  47.0  57.9   22.9   52.9   52.3  12.9   3.76   1.05    58.1    -61.2
=========================== ===== ===== ====== ====== ====== ===== ====== ====== ======= ======= ======

The drop from outn to xp doubled at the cold corners, and the tail keeps 57.9 mV there.
At ff, 70 C and 1.08 V the pair's net gate current nearly cancels (-1.5 pA), so the drop is 6.6 mV, and at ff, 70 C with wcs passives the drop of 71.3 mV puts xp under outn, where it adds to the tail's margin.
The swing, sense margin and gate bias miss where they missed before.

The thd testbench is not part of ``make crossings``, because one run takes about 40 s.
We ran it at ff_hot_low_supply alone, where the output stage has the least room, with ``signoff sim crossings/kagbioamp.toml thd --corner ff_hot_low_supply`` at commit 228e8a9.
It gives 0.130 % THD and 0.71 mVpp of common-mode excursion at 799.8 mVpp of differential output.

The rows of the crossings configuration and their outcome:

=================== =========================================== ============ ======================================
Row                 Figure                                      Limit        Outcome
=================== =========================================== ============ ======================================
cm_operating_point  operating.cm_dc_mv                          at most 30   met, worst 3.3 mV
tail_margin         operating.tail_margin_mv                    at least 30  met, worst 82.6 mV
swing_low_margin    operating.swing_low_margin_mv               at least 0   **missed**, -30.4 mV at ff_hot_low_supply
swing_high_margin   operating.swing_high_margin_mv              at least 0   met, least 14.2 mV at ff_hot_low_supply
thd                 thd.thd_pct                                 at most 1    met, 0.130 % at ff_hot_low_supply
cm_excursion        thd.cm_mvpp                                 at most 5    met, 0.71 mVpp at ff_hot_low_supply
settle              startup.settle_mv                           at most 30   met, worst 3.7 mV
gate_resistance     fbnet.ron_kohm                              at most 500  met, worst 113.2 kOhm
release_delay       fbnet.delay_us                              at least 50  met, shortest 74.2 us
supply (stretch)    startup.supply_ua                           at most 25   met, worst 18.6 uA
=================== =========================================== ============ ======================================

At 70 C and 1.08 V the output stage has the least room, because the saturation voltages grow with temperature while vref stays at 0.486 V.
The PMOS cascodes were lengthened from 1 to 2 um for this corner. Their larger source-gate voltage lifts tn, so the highest saturated output rose from 713 to 730 mV, and the top sources keep 23.4 mV over saturation there.
The lowest saturated output is still 286 mV, 161.8 mV at the folding node plus the NMOS cascode's 124.6 mV.
The 800 mVpp signal's lowest point, 200 mV under vref, lies within 0.5 mV of it, so the THD holds, but the 30 mV we allow for common-mode errors does not fit.
In weak inversion the kit's NMOS does not saturate below about 123 mV at 70 C, so the sink and the cascode together need at least 250 mV, and three attempts on the sinks and the NMOS cascodes did not reach 256 mV without spending the common-mode budget (Design failures, Output stage at 70 C and low supply).
The swing_low_margin row stays pending.

The first circuit missed the drop from outn to xp at both fast corners (66.7 mV at ff_cold).
The drop itself is no longer a row, because what it threatens is the tail's margin, which is judged at every corner and over 30 seeds in the CI configuration.
The reworked pair at L = 2 um has a net gate current near 15 pA at tt and slow_cold, and at fast_hot its gate-drain overlap current reverses the drop's sign (xp below outn), which adds margin to the tail.

The inputs' shift under signal
------------------------------

The pair's gate current biases the feedback pseudo-resistors off zero, and their current is odd in the voltage only around zero.
A full-scale signal across them therefore rectifies, and the inputs' common mode moves until the rectified current balances.
The shift testbench (benches/shift.sp) drives the whole amplifier from its DC operating point to 800 mVpp differential output at 1 kHz, with the input amplitude set from the testbench's own AC gain at that frequency.
The signal starts at 5 ms and lasts 8.5 s, five times the inputs' common-mode time constant of about 1.7 s (C1 and C2 against the feedback pseudo-resistor at slow_cold).
The quiet level is the mean of 1 to 5 ms, and the shift is the mean over the last ten periods against it.
It prints the outputs' common mode in the same way, because the sense strings rectify too and the thd testbench sees only the first milliseconds of that drift.

Command: ``make shift``, that is ``signoff sim crossings/shift.toml shift --corner slow_cold``, on the schematic of commit 62911fe (C1 432 pF, C2 4 pF).
The run took 72 minutes on one core, and its operating point converged without a fallback.

============================================================ ========== ==========
Figure                                                       62911fe    before
                                                             (8.5 s)    (2 s)
============================================================ ========== ==========
input amplitude (input_uvpp)                                 8190 uVpp  8003 uVpp
xp and xn shift, mean of the last ten periods (xp_shift_mv)  +13.48 mV  +8.60 mV
xp shift at half time (xp_shift_half_mv)                     +12.32 mV  +7.70 mV
drop from outn to xp under signal (xp_drop_signal_mv)        65.8 mV    34.3 mV
tail margin before the signal (tail_margin_quiet_mv)         57.9 mV    82.4 mV
tail margin, minimum over the last period (tail_margin_mv)   44.4 mV    73.8 mV
outputs' common mode, shift of the mean (cm_shift_mv)        5.31 mV    4.29 mV
outputs' common mode, shift at half time (cm_shift_half_mv)  5.26 mV    4.27 mV
outputs' common mode, whole excursion (cm_long_mvpp)         5.45 mVpp  4.44 mVpp
============================================================ ========== ==========

The second column is the earlier run of 2 s, with C1 at 216 pF and the cells as they were then.
The inputs move up, so the pair's source rises and the tail loses about as much margin as the inputs move, 13.5 mV of its 57.9 mV.
The worst of the 30 seeds keeps 47.3 mV at the operating point (signoff run of 62911fe), so about 34 mV under signal.
The outputs' common mode settles 5.3 mV under its quiet level within the first seconds, against 2.43 mVpp in the 9.5 ms thd testbench at the nominal slow_cold corner.
The whole excursion of a long full-scale record is therefore 5.45 mVpp at slow_cold, over the specification's 5 mVpp, and it stands in signoff/pending (Design failures, Common mode in a long full-scale record).
The shift was run at slow_cold only, where the margin before the signal is smallest and the sense cells lose their bias at the bottom of the swing.

Mains common mode
-----------------

The mains testbench (benches/mains.sp, ``make mains``) drives both electrode sites with 100 mVpp at 50 Hz from the operating point for 80 ms and measures the last two periods, on the same schematic configuration as the shift at slow_cold.
Because C1 is 108 times C2, the inputs follow the mains almost whole, and the pair's source with them.
On the schematic of 62911fe it gives:

============================================================ ==========
Figure                                                       slow_cold
============================================================ ==========
xp swing (mains_xp_mvpp)                                     99.0 mVpp
tail margin, least at the peaks (mains_tail_margin_mv)       8.9 mV
outputs' common mode (mains_cm_mvpp)                         4.10 mVpp
differential output (mains_differential_mvpp)                0.019 mVpp
============================================================ ==========

The tail stays saturated, with little room, so 100 mVpp is the mains level that the datasheet allows at the electrodes.

