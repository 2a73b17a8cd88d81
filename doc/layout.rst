Layout
======

The OTA and the CMFB are drawn by two KLayout Python scripts, layout/ota.py and layout/cmfb.py, which place the kit's PCells one at a time and draw their own wiring.
`make gds` writes build/gds/ota.gds and build/gds/cmfb.gds, and no GDS is committed.
The feedback network and the bias block stay schematic.

================  ==================  ===========  ========================================
Block             Size (um)           Area (um2)   Signed off by
================  ==================  ===========  ========================================
OTA               232.2 x 104.7       24,318       signoff/ota.toml (kind analog)
CMFB              396.1 x 66.7        26,401       signoff/cmfb.toml (kind analog)
================  ==================  ===========  ========================================

The CMFB's size and area are those of `signoff run signoff/cmfb.toml` on commit 9655ad3.
Each configuration runs the kit's DRC deck, LVS (Magic and netgen) and one row of our own on that block alone, at the three corners, on the extracted netlist.
The OTA's row is its open-loop differential DC gain with 2 pF loads (at least 60 dB), and the CMFB's is the change of the controlled top sources' current per volt of output common mode (at least 20 uS).
The reasons for both bounds are written beside the rows.

OTA
---

- The input pair is a two-dimensional common-centroid array in its own n-well, strapped to the tail node ps. Each device is eight units of ten 5 x 2 um fingers, placed A B B A A B B A over B A A B B A A B, and each row ends in a shorted dummy finger.
- The tail (48 units of 4 x 12 um) sits in four rows in the vdd well, directly below the pair. Its first row also holds the PMOS cascodes.
- The sinks and their reference are single 4 x 20 um fingers in eight rows, each row symmetric about its middle, so the two sinks' centroids lie 0.03 of a row pitch apart.
- The NMOS cascodes and the controlled top sources are interdigitated n p p n, and the fixed top sources and the PMOS cascodes (4 x 2 um fingers) n p n p p n.
- The inputs xp and xn reach only the left routing channel, at the pair's rows, and the outputs only the right one, so no output wire runs beside an input wire.
- The NMOS sit inside a ptap ring on vss with two tap bars across the array, and every well has an ntap ring.

CMFB
----

- The sense strings are a 2 x 8 array of one sense cell of 45.2 x 15.6 um, with the two strings interleaved (P N N P P N N P over N P P N N P P N), so both share one centroid. Each cell brings its string ends a and b up to Metal4, and Metal5 jumpers join the cells of a string.
- vss, vdd and vprp run as Metal2 rows along the bottom of each array row and are joined at the array's right end on Metal3.
- The two Cc are eight cmim units of 18.25 x 18.25 um in one row, A B B A B A A B. Their top plates go to an outp and an outn bus on TopMetal1, and the merged Metal5 bottom plates are vs.
- The error pair is drawn A B B A, as two 2 um units a side, and the two PMOS loads are cross-coupled 2 x 2.
- vs reaches the settle gates on a Metal4 run that lies beside the outn bus for about 45 um. In the netlist that `signoff extract signoff/cmfb.toml cmfb` writes on commit 9655ad3, vs couples 12.0 fF to outn and 10.9 fF to outp.

Sense cell
----------

The cell holds its devices in four bands, from the bus rows up:

- The NMOS mirror, xnd (0.15 x 8 um) and xsnk (0.15 x 16 um), lies in one row in the same orientation, with a substrate tie at the row's start and one between the two devices, which both sources share.
- The source xsrc (two 0.3 x 8 um fingers) sits in the vdd well with s1 on its outer strips and vdd in the middle.
- The halves xha and xhb are one two-finger PCell in the m well, so they share the m strip and see the same surroundings. The follower p1 and the diode p2 stand side by side in the s1 well in the same orientation, and pc (twelve 1.2 x 1 um fingers) fills the d1 well beside them. pc's drains drop straight onto the NMOS diode on Metal1.
- p3 is drawn as two rows of six of the halves' own 0.6 x 4 um fingers in the n2 well, with the sources on a shared middle line, gate and drain on the outer lines, and a tie at each end.

Each of the five n-wells has its own tap, drawn without nBuLay and strapped to its net.
Wells of different nets stand at least 1.82 um apart on the merged NWell.
We keep this by construction because the kit's NW.b1 (1.8 um) runs only with its connectivity rules, which signoff's DRC leaves off.

Own rule margins
----------------

`make rules` (kagbioamp.rules) measures two of the kit's rules as margins on both layouts, in um, positive where met.
LU.b takes N+ Activ outside the wells, less the gates, and its largest distance from a contacted p+ tie.
The wide-line rules take the parts of each metal wider than the rule's width and the least space beside their outline over a parallel run longer than the rule's run.
A rule that finds nothing to judge says so and gives no margin.
The table is the output of `make rules` on the layouts of commit 9655ad3.

================================  =========  =========
Rule                              OTA        CMFB
================================  =========  =========
LU.b (N+ within 20 um of a tie)   11.58      10.32
M1.e (0.22 um beside > 0.3 um)    0.18       0.51
M2.e (0.24 um beside > 0.39 um)   none       0.125
M3.e                              0.56       0.36
M4.e                              none       0.36
M5.e                              none       1.56
M1.f to M5.f (0.6 um, 10 um)      none       none
TopMetal2 (5 um beside > 5 um)    none       none
================================  =========  =========

The kit's own LU.b check flags an N+ shape only when no part of it lies within 20 um of a tie, so a long strip whose far end is 25 um away passes there and fails here.
The kit runs its TopMetal2 spacing rule only with its recommended rules switched on.

Extracted netlist
-----------------

Magic extracts each finger as a device, which made the transient testbenches about five times slower than the schematic.
`make extracted` therefore takes signoff's extraction of each block (signoff extract on its own configuration) and merges the parallel fingers of each device with kagbioamp.fingers, which sums widths, finger counts and the drain and source areas and perimeters and keeps every wiring capacitor.
The main configuration names that netlist as the block's extracted view, and signoff checks that it matches the schematic and holds the capacitance that Magic finds.
Every row of the main configuration is then simulated with the OTA and the CMFB from it.

The schematic names a sense cell's node xrp.xc1.m and the extracted netlist xrp_xc1_m, so the operating point guesses for the sense cells come in both spellings: the IP carries the schematic's (circuits/kagbioamp_guesses.sp) and the testbenches add the extracted netlist's for each corner (benches/cmfb_guesses.sp), both written by benches/cmfb_guesses.py.
The operating testbench reads the OTA's saturation voltages from one replica finger of each device, held at that device's terminal voltages, because the extracted devices lose their names.

Layout fault
------------

tests/faults/ota_pair_well_to_vdd.patch straps the input pair's well ring to vdd instead of ps. signoff/ota.toml plants it, rebuilds the GDS, and LVS must fail.
