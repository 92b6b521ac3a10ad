CFOA layout rule fixes
======================

The CFOA leaf is drawn by cells/cfoa/cfoa_layout.tcl with the kit's Magic
generators. Every transistor group sits in its own guard ring, source and drain
contacts rise on Metal2 to Metal3 tracks in the channel above their row, gates
are strapped on Metal1 below the fingers and fall to tracks in the channel
below, and Metal4 spines join the tracks of one net. The first drafts passed
LVS and failed DRC on the five rules below, each fixed in the script. The last
section follows the project's own latch-up check.

Upper gate contacts under M1.d
------------------------------

With conn_gates 0 the generator gives each finger its own upper poly contact,
whose Metal1 pad is 0.066 um2 against the 0.09 um2 of M1.d. The pads are not
strapped, because the source and drain stubs leave upward there. Each pad's
Metal1 is extended 0.23 um upward, which keeps 0.24 um to the guard ring.

Short tracks under M3.d
-----------------------

A net with one terminal in a channel (m1d, for example) got a Metal3 track of
0.2 um by 0.5 um, under the 0.144 um2 of M3.d. Every track now runs 0.4 um past
its outer vias.

Wells of different nets under NW.b1
-----------------------------------

The source-tied wells of the PMOS followers and the VDD wells must have 1.8 um
of p-well between them. Groups are placed with 1.9 um between their outlines,
which for a PMOS group is the NWell edge.

Isolated ring against the nBuLay NWell, NW.f1
---------------------------------------------

The p+ ring that ties an isolated p-well to its source was 0.585 um from the
inner edge of the nBuLay ring's NWell, against the 0.62 um of NW.f1. The
nBuLay box now extends 1.6 um beyond the inner ring's centre line, so the
boxes are 5.88 um by 7.74 um for XM3 and XM3W and 10.86 um by 7.74 um for XM2
and XM2W. The isolbox instances of cfoa_wells must be changed with them, and a
pytest test compares the two.

Lone ring sides under TGO.f
---------------------------

Where a guard ring side has no device beside it (above the 1 um power-down
switches next to the 4 um XMSW1, for example), the ring's 0.30 um tap alone
gives a ThickGateOx strip of 0.84 um against the 0.86 um of TGO.f. Every ring
tap is widened 0.02 um outward, and the NWell of a PMOS ring grows with it to
keep NW.e1. The nBuLay rings have the same fault at 0.85 um and are widened
inward, as the section Drawing an isolated NMOS of the Tool and kit notes
describes.

Substrate ties in the diamond row
---------------------------------

The N+ of the isolated NMOS followers counts for LU.b, and their own p+ rings
are no substrate ties, because the nBuLay ring separates them from the
substrate. Without ties in the diamond row, N+ of XM3W lay 19.7 um from the
nearest tie against the 20 um of LU.b. Three VSS tap strips now stand between
the wells of that row, one on the axis, and the worst distance is 11.5 um.

Source-tied n-well junctions
----------------------------

The kit's extraction gives NWell no area capacitance, and the extracted CFOA
carried no junction for the four wells tied to a PMOS source (a and aw,
52.17 um2 and 29.68 um each; X and W, 137.53 um2 and 48.4 um each), about
18 fF missing on X and W and 10 fF on a and aw. The layout script now prints
each such well as ``nwell NET area perim``, ``make layout`` keeps those lines
in build/gds/cfoa_nwell.txt, and cfoa_wells in the top level adds one
ddnwpsub diode per well with those sizes. tests/test_cfoa_wells.py compares
the two, as it does the nBuLay boxes. The wells a and aw are internal to the
drawn leaf, so the diodes reach them by the flattened names xcore.a and
xcore.aw, which ngspice gives the leaf's nodes inside the cfoa_wells
instance; the test checks that both names exist in the extracted netlist.
The output buffer's two source-tied wells got the same diodes in its
schematic (isolbox used as a diode, its isosub tied to the well).
