Drawn core
==========

The drawn core is the input transconductor's three cells, sqn, sqp and cmbias. One Magic Tcl
script, ``layout/core.tcl``, draws all three from the kit's own device generators, and
``make layout`` runs it in batch to write ``build/layout/sqn.gds``, ``sqp.gds`` and
``cmbias.gds``. gm_in, gm_fw and gm_fb all instantiate these cells, so every whole-filter
bench of the models configuration simulates the extracted netlists in all three
transconductors. The netlists that LVS compares against (``build/cells/CELL.spice``) carry no
estimated wire loads for these three cells, since their wiring now comes from the extraction.

.. image:: core_layout.png

The picture shows sqn, sqp and cmbias from left to right. It is drawn by
``make layout-png`` from the GDS that ``make layout`` writes (drawn layout, not a simulation).

Floorplan
---------

Every cell uses the same regular scheme, and the script has no router or placer. Devices sit in
rows. Each device comes from the kit's generator (``sky130::sky130_fd_pr__*fet_01v8*``) as a
single finger with its own guard ring, and neighbours in one well are placed so that their
rings overlap. Above each row is a channel with one metal2 track for every gate net of the
row, and below it a channel with one track for every drain, source and body net. Each terminal
is strapped straight up or down on metal1 to its own track and dropped onto it with a via1. A
net that has tracks in more than one channel, and every port, gets a vertical metal3 trunk
that joins its tracks through via2. The trunk sits on the free slot nearest the middle of the
net's straps, so its tracks stay short. Port labels are on the trunks.

The rows are ordered to keep the loop nodes short. In sqn the quad row sits between the row of
its drain loads (M5 to M8, MS1, MS2, MF1 and MF2) and the row of M9 and M10, so d1 to d4 and
s1, s2 each run between neighbouring rows. sqp has the same arrangement, upside down.

============  ===========================================================
layer         use
============  ===========================================================
li            guard rings, device contacts (from the generator)
metal1        terminal straps, body straps from the left side of each ring
metal2        horizontal tracks, one per net per channel
metal3        vertical trunks, port labels
============  ===========================================================

The device table at the top of ``core.tcl`` holds every device of the three cells: cell, name,
model, total W, L, number of parts, and drain, gate, source and body nets. The floorplan below
it lists, for each cell, the rows from top to bottom, each row as a list of wells, and each
well as its devices from left to right. A device of several parts is drawn as that many
parallel devices of W/parts and named NAME.1, NAME.2 and so on in the floorplan. The script
stops with an error if a device of the table is missing from the floorplan.

Adding a device takes two edits. Say cmbias gains a trim leg XMT0, a pfet_01v8_lvt of
0.5/20 um from bias_p to a switch node t0 with its gate on zp. It gets one row in the table::

    cmbias XMT0   pfet_lvt 0.5   20   1  t0 zp vdd vdd

and its name goes into a well of the same kind and body in the floorplan, here the vdd well of
a pfet row. A new well is a new brace group in a row, and a new row is a new line. Resizing a
device is an edit of its table row, and the rows and channels follow.

Wells
-----

pfets share an n-well where their bodies share a net, so most PMOS devices sit in one vdd well
per row. A pfet whose body is its own source gets a well of its own, 2 um from the next well:
in sqn that is M7, M8, MF1, MF2, MPC1, MQC1, MPC2 and MQC2, and in cmbias the input pair XM1P
and XM3P on sp. Every well and every stretch of substrate is tapped by the guard rings, whose
left side is strapped to the body net.

sqn's input quad sits in a deep n-well (dnwell) with an n-well frame that overlaps its edge by
0.5 um outside and 1.1 um inside and is tapped to vdd down its left side. Inside the frame, n-well
bars divide the dnwell into four isolated p-wells, one for each well of the quad, and each
p-well is tied to its source node through the rings of its devices. Every other nfet sits on
the substrate, tied to vss.

Matching
--------

Each of M1 to M4 of sqn and of sqp is split into two parallel halves (sqn 0.54/8 um,
sqp 0.525/4.5 um). The halves go into four wells in the order A B B A, where A is a well on
s1 (M1 and M3) and B a well on s2 (M2 and M4), with a dummy of the same size in a well of its
own at each end (D):

========  ====  =======  =======  =======  =======  ====
well      D     A (s1)   B (s2)   B (s2)   A (s1)   D
========  ====  =======  =======  =======  =======  ====
devices   D     M1 M3    M4 M2    M2 M4    M3 M1    D
========  ====  =======  =======  =======  =======  ====

Every device of the quad then has its centroid at the middle of the row, and the two source
nodes get wells of the same size and the same edges. The dummies tie all four terminals to
vss (sqn) or vdd (sqp), so LVS drops them. With the dummies in the end wells of s1, as first
drawn, s1 carried 24.5 fF to vdd against 14.8 fF on s2 in the extraction, most of it the
capacitance of the isolated p-well to the deep n-well; with wells of their own the two are
15.3 and 14.8 fF.

cmbias's unit mirrors are interdigitated by ratio. The script's ``spread`` spaces the units
of each smaller group evenly among those already placed, and an array that is too long for one
row is cut into two rows of about equal length with ``half``:

==========================================  ======================  ====
units                                       ratio                   rows
==========================================  ======================  ====
XMOP, XMDP (P output mirror)                13 : 3                  2
XMIB, XM14P, XMCSP (ib diode and copies)    10 : 8 : 2              2
XMON, XMDN (N output mirror)                14 : 8                  2
XM14N                                       8                       1
XM13N, XM15N, XM16N                         2 : 2 : 1               1
XM13P, XM15P, XM16P                         2 : 2 : 1               1
XM3P, XM1P (P input pair)                   2 : 2, common-centroid  1
==========================================  ======================  ====

The series stacks XMNB and XMPB are placed in order, each stack of three devices side by side.

Results
-------

The figures below come from ``signoff run -j 1 signoff/diverserailfilter_core.toml`` on the
layouts of this tree (extracted, capacitance only, at the configuration's corners).

========  ==========  ===========  ===========  =====
cell      area (um2)  LVS          wiring (fF)  DRC
========  ==========  ===========  ===========  =====
sqn       10220       49 devices   720          clean
sqp       6964        50 devices   512          clean
cmbias    28115       114 devices  1792         clean
========  ==========  ===========  ===========  =====

DRC is the kit's KLayout deck and Magic's full rules, with density and antenna rules not run.
The wiring figure is all of the extracted capacitance, most of it between vdd and vss and on
the bias nets.

On the gm bench, gm_r2r with the extracted cells gives:

=======  ======================  ======================  =========================
corner   mid-rail gm, extracted  mid-rail gm, schematic  gm_flatness, extracted
=======  ======================  ======================  =========================
tt       12.75 uS                13.00 uS                5.19 %
ss_cold  12.85 uS                13.39 uS                47.87 %
ff_hot   12.37 uS                not run                 15.86 %
=======  ======================  ======================  =========================

The schematic column is ``signoff sim signoff/diverserailfilter_core.toml gm --schematic`` at
the same corners, where the schematic had 4.13 % (tt) and 46.32 % (ss_cold) of gm_flatness.
The schematic misses the row by about as much, so the misses are not the layout's. Note that
the extracted mid-rail gm is 1.9 % (tt) and 4.0 % (ss_cold) under the schematic's. Part of
that may be the halving of M1 to M4, because narrow devices shift their threshold in the kit's
models, but the split was not simulated on its own to separate it from the wiring.

The whole filter runs on the extracted core as well. The idd bench at tt
(``signoff sim -j 1 signoff/diverserailfilter.toml idd --corner tt``) gave 58.36 uA in 22.4 s
with the extracted cells, against 58.31 uA in 16.4 s with ``--schematic``, both run side by
side. The extra time is the extraction and the larger netlist.

The gm_flatness row is the configuration's only locked row and it is stretch, so signoff
reports the ``spec`` check of this configuration as an error (no binding row is measured by a
bench) while DRC, LVS, extraction and the planted fault pass.

Loop nodes
----------

The drawn loop nodes carry far more capacitance than the schematic's wire-load estimate of 3
to 3.5 fF each. Total extracted capacitance, from the same run:

=====  ========  ========  ========  ========  ========  ========  ==========  ==========
cell   d1 (fF)   d2 (fF)   d3 (fF)   d4 (fF)   s1 (fF)   s2 (fF)   sn1/sp1     sn2/sp2
=====  ========  ========  ========  ========  ========  ========  ==========  ==========
sqn    30.9      18.8      28.1      23.7      56.4      44.5      34.0        30.0
sqp    17.2      9.9       17.2      17.0      39.8      32.1      19.2        14.6
=====  ========  ========  ========  ========  ========  ========  ==========  ==========

About 15 fF of s1 and of s2 in sqn is the isolated p-well against the deep n-well, and the
separate n-wells of MF1, MF2, M7 and M8 load d1 to d4. The A wells of the quad sit at the two
ends of its row, so s1, d1 and d3 have the longer tracks, which is where the imbalance between
the two halves comes from.

With these loads the loops bench (``signoff sim -j 1 signoff/diverserailfilter.toml loops``)
misses the loop_stability limit of 20 % on the extracted core, worst at mid-rail and
VDD - 0.3 V, where the N cell carries the signal:

=======  =========================  ==========================
corner   overshoot, extracted core  overshoot, schematic
=======  =========================  ==========================
tt       31.25 %                    4.26 %
ss_cold  34.28 %                    not run
ff_hot   20.90 %                    not run
=======  =========================  ==========================

The N cell's loop compensation has to be sized for these node capacitances, and until then
loop_stability is missed with the extracted core.

Planted fault
-------------

``tests/faults/shared_quad_well.patch`` draws sqp's quad as one well instead of A B B A, the
slip of a designer who drops the brace groups of the quad's row. The halves of M2 and M4 then
sit in the well tied to s1, and LVS of sqp fails on s1 and s2. The fault's build step is
``make layout``.

Not done
--------

- Antenna rules are not run.
- cmbias's trim legs (ptrim0 to ptrim5) are not in its schematic yet, so the layout has only
  labelled stubs for those ports.
- The rows are not trimmed to a common width, and the channels take more area than the
  devices. Tracks shared between the rows above and below a channel would save area.
- Resistance is not extracted.
- Of the models configuration's benches, only loops (tt, ss_cold, ff_hot) and idd (tt) were
  run with the extracted core.
