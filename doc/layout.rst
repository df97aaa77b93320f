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

Every row is centred on one centre line, and a device right of that line is drawn mirrored,
with its drain right of its gate. A row whose devices are listed symmetrically is then
symmetric in its straps as well, which is what the matched nets below rely on.

============  ===========================================================
layer         use
============  ===========================================================
li            guard rings, device contacts (from the generator)
metal1        terminal straps, body straps from the outer side of each ring
metal2        horizontal tracks, one per net per channel
metal3        vertical trunks, port labels
============  ===========================================================

The device table at the top of ``core.tcl`` holds every device of the three cells: cell, name,
model, total W, L, number of parts, and drain, gate, source and body nets. The floorplan below
it lists, for each cell, the rows from top to bottom, each row as a list of wells, and each
well as its devices from left to right. A device of several parts is drawn as that many
parallel devices of W/parts and named NAME.1, NAME.2 and so on in the floorplan. The script
stops with an error if a device of the table is missing from the floorplan.

Adding a device takes two edits. Say cmbias gains a leg XMT6, a pfet_01v8_lvt of 0.42/20 um
from a switch node t6 to vdd with its gate on zp. It gets one row in the table::

    cmbias XMT6    pfet_lvt 0.42   20    1   t6 zp vdd vdd

and its name goes into a well of the same kind and body in the floorplan, here the P mirror's
list in ``p_mirror``. A new well is a new brace group in a row, and a new row is a new line.
Resizing a device is an edit of its table row, and the rows and channels follow.

Loop nodes and flipped terminals
--------------------------------

The loop nodes of the square-law cells run between the quad and the rows next to it. So that
each crosses one channel only, a short list in the script (``flipped``) sends chosen
terminals to the other channel than usual. In sqn the quad's drains and the drains of M9 and
M10 go north, so d1 to d4 sit in the channel between the quad and the row of their loads, and
s1 and s2 in the channel between the quad and M9, M10. The drains of MF1 and MF2 go north too,
next to the sensor gates, and the sinks M13 and M14 sit in the row just above, so sn1 and sn2
join two neighbouring channels. sqp is the same upside down, with the quad's sources north,
the sensor gates south and the P sinks in the row below.

=====  =================================================================================
row    sqn, top to bottom
=====  =================================================================================
1      degeneration pfets MRS, MRP, MRQ of the sensors and copies, mirrored about the middle
2      copy cascodes MPC, MQC in wells of their own, MOS capacitors MK1 to MK4, MSD
3      sinks M11 to M14 and the nb, vcp and vcl sinks
4      copies and sensors, followers MF and folds M7, M8 in wells of their own, M5, M6
       and the bias diodes
5      input quad (deep n-well)
6      M9, M10 in the middle, the output mirrors, MKL
7      vcn stack, MNK, MSW
8      MSD2 and MBK of the bias detector, in a row of their own so that the rows above keep
       the loop nodes' wiring
=====  =================================================================================

=====  =================================================================================
row    sqp, top to bottom
=====  =================================================================================
1      M9, M10 and XMCP in the middle, the output mirrors and MSU, MKL in wells of their own
2      input quad (n-wells)
3      copies, sensors, followers, folds, M5, M6, MSD1, MSD2 and the bias diodes
4      P sinks M11 to M14, pb and vcl sources
5      copy cascodes, MOS capacitors MK1 to MK4, vcn and vcl diodes, bias detectors
=====  =================================================================================

Matched nets
------------

Each matched pair of a cell (``matched`` in the script: d1/d2, d3/d4, s1/s2, sn1/sn2 or
sp1/sp2, g9/g10, cp1/cp2, cq1/cq2, outp/outn, the output mirror nodes and inp/inn) is drawn
so that its two nets see the same wiring:

- in every channel that holds both, their tracks are drawn over one span and its mirror
  image, the union of the two;
- their tracks sit on either side of the channel's middle, nested, with the loop nodes
  innermost, so that both nets have the same neighbours and nearly the same strap lengths.
  An odd unpaired net sits between the innermost pair, and the other unpaired nets go to the
  two edges;
- the second net's trunk takes the mirror of its partner's slot where that is free.

The quad's A wells sit at the ends of its row, so d1, d3 and s1 reach further than d2, d4 and
s2, and the span rule lengthens the shorter tracks to match. That costs about 2 fF on d2, d4
and s2 but keeps the two halves of each loop alike.

Wells
-----

pfets share an n-well where their bodies share a net, so most PMOS devices sit in one vdd well
per row. A pfet whose body is its own source gets a well of its own, 2 um from the next well:
in sqn that is M7, M8, MF1, MF2, MPC1, MQC1, MPC2 and MQC2, and in cmbias the input pair XM1P
and XM3P on sp. Regular-Vt pfets (sqn's MSD and its degeneration row, sqp's MKL1 and MKL2, cmbias's trim switches and
inverters) get vdd wells apart from the lvt devices. Every well and every stretch of substrate
is tapped by the guard rings, whose outer side is strapped to the body net.

sqn's input quad sits in a deep n-well (dnwell) with an n-well frame that overlaps its edge by
0.5 um outside and 1.1 um inside and is tapped to vdd down both sides. Inside the frame, n-well
bars divide the dnwell into isolated p-wells, one for each well of the quad, and each p-well
is tied to its source node through the rings of its devices. Every other nfet sits on the
substrate, tied to vss.

A gate shorter than 0.5 um (cmbias's trim inverters) has no room for a strap between its drain
and source straps, so it gets only the gate contact on its own channel's side.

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
vss (sqn) or vdd (sqp), so LVS drops them.

cmbias's unit mirrors are interdigitated by ratio. The script's ``spread`` spaces the units
of each smaller group evenly among those already placed, and an array that is too long for one
row is cut into rows of about equal length with ``slice``:

=================================================  ==========================  ====
units                                              ratio                       rows
=================================================  ==========================  ====
XMDP, XMOP, XMT5 to XMT0, XMDPH, XMOPH (P trim)    85 : 84 : 16 : 8 : 4 : 2 :  12
                                                   1 : 1 : 1 : 2 : 2
XM14P, XMIB (N mirror of ib)                       22 : 10                     2
XMON, XMDN (N output mirror), XMBLP                14 : 8, 1                   1
XM15P, XM13P, XM16P                                10 : 2 : 2                  1
XM14N                                              8                           1
XM13N, XM15N, XM16N                                2 : 2 : 1                   1
XMDZP, XM18                                        5, 5                        1
XM3P, XM1P (P input pair)                          2 : 2, common-centroid      1
=================================================  ==========================  ====

XMT0, XMDPH and XMOPH are each two units in series (half weight) and take two slots of the P
mirror. The series stacks XMNB, XMPB, XMCSP, XM5N and XM8P are placed in order, and the six
trim switch pairs (XMSO, XMSD) and inverters (XMIP, XMIN) sit in rows of their own kind.

Results
-------

The figures below come from ``signoff run signoff/diverserailfilter_core.toml`` in the
clean-clone run of .ci/run (extracted, capacitance only, at the configuration's corners), with
sqn's degenerated sensors and its bias detector in a row of its own, and the P mirror at 85.5
and 84.5 fixed units.

========  ==========  ===========  ===========  =====
cell      area (um2)  LVS          wiring (fF)  DRC
========  ==========  ===========  ===========  =====
sqn       22403       match        1015         clean
sqp       11477       56 devices   643          clean
cmbias    117906      368 devices  7342         clean
========  ==========  ===========  ===========  =====

The run signed off. On the gm bench, gm_r2r with the extracted cells gives a mid-rail gm of
13.26 uS (tt), 13.25 uS (ss_cold) and 12.83 uS (ff_hot), and gm_flatness, a stretch row, of
2.99 %, 54.57 % and 5.95 %. The bench holds vref at 0.75 V at every corner, 76 mV above ss_cold's
vref_in of 0.674 V, which is the likely cause of that figure (not run otherwise). core_loop_stability is 14.4 %.

DRC is the kit's KLayout deck and Magic's full rules, with density and antenna rules not run.
The wiring figure is all of the extracted capacitance, most of it between vdd and vss and on
the bias nets. cmbias grew more than four times over with the P trim, whose 33 unit legs and
the 173 units of the P output mirror are all 0.42/20 um.

Loop and matched nets
---------------------

Total extracted capacitance of each matched net, from ``signoff extract
signoff/diverserailfilter_core.toml sqn sqp`` on the same layouts (sum of every capacitor on
the net):

==========  ========  ========  ========  ========  ========  ========
pair        sqn (fF)            differ    sqp (fF)            differ
==========  ========  ========  ========  ========  ========  ========
d1 / d2     24.7      25.2      1.9 %     17.7      17.7      0.2 %
d3 / d4     22.6      22.7      0.3 %     17.8      18.0      1.2 %
s1 / s2     44.4      46.2      3.8 %     35.4      34.2      3.3 %
sn1 / sn2   11.7      11.4      2.0 %
sp1 / sp2                                 16.9      17.4      2.8 %
g9 / g10    29.8      30.2      1.4 %     27.7      28.0      1.1 %
cp1 / cp2   29.5      29.7      0.5 %     12.4      12.5      0.9 %
cq1 / cq2   29.6      30.2      2.2 %     11.4      11.4      0.3 %
outp/outn   20.6      20.5      0.5 %     22.7      23.1      1.8 %
nm1 / nm2   27.0      27.2      0.9 %
pm1 / pm2                                 30.2      30.7      1.6 %
==========  ========  ========  ========  ========  ========  ========

In the first layout sqn had d1 at 30.9 fF against 18.8 fF on d2, s1 at 56.4 fF against
44.5 fF on s2 and sn1, sn2 at 34.0 and 30.0 fF. Every loop node of sqn is now shorter, most of
all sn1 and sn2, which no longer cross the quad.

Every listed pair is within 5 %. Only the small nodes inside the output mirrors (x1/x2,
y1/y2, 2 to 5 fF each) and sqp's clamp nodes k1/k2 differ by more, up to 1.4 fF, because
their devices are not placed symmetrically about the centre line.

Two track orders were tried before this one. With the tracks in the order the nets first
appear, d1 of sqn carried 24.3 fF against 20.7 fF on d2, most of it from its neighbours inp
and inn. Placing each pair at mirrored places counted from the two edges of a channel gave
the pairs the same neighbours, but one net of each pair then lay next to the device row and
had the shorter straps, which left sn1/sn2 at 11.4 % and sp1/sp2 at 11.8 %.

Loop stability
--------------

The core's binding row is the loops bench on the extracted gm_r2r. Every figure below is the
largest overshoot over the six common modes of the bench, with the extracted core, and the
schematic gives 7.7 % at tt (see "Square-law cells", section Checks at tt).

.. list-table:: Largest overshoot of the loops bench, extracted core
   :header-rows: 1

   * - layout, run
     - tt
     - ss_cold
     - ff_hot
   * - first floorplan, first-cut cells, first layout round
     - 31.25 %
     - 34.28 %
     - 20.90 %
   * - second floorplan before the track order and trunk slots were settled,
       ``signoff sim ... loops``
     - 17.61 %
     - 15.32 %
     - 13.33 %
   * - second floorplan as drawn, the sign-off run above
     - 19.29 %
     - 17.11 %
     - 13.70 %

The worst point is VDD - 0.3 V at every corner, where the N cell carries the signal. The row is met at every corner, but with 0.7 % to spare at tt,
and the final track order cost 1.7 % there against the layout before it, so any later growth
of d1 to d4 or s1, s2 is worth checking on this bench first.

The first layout's overshoot came from the capacitance of its loop nodes (see "The extracted
N cell overshoots in the loops bench"), and its rows made d1 to d4 and sn1, sn2 cross the quad.
The second floorplan (rows reordered, flipped terminals, M9 and M10 in the middle of their
row, the nb sinks above the sensors) meets the row at all three corners with the level-shifter
compensation as drawn in the schematic (MK1, MK2 4/4 um), so sqn and sqp were not changed.

The filter's own loop_stability row is the same bench in the models configuration with the
extracted cells (``signoff sim signoff/diverserailfilter.toml loops --corner CORNER``). On the
final layout it gave 19.29 % at tt and 17.11 % at ss_cold, the same as the core's row, and
13.70 % at ff_hot. On the layout before the final track order it gave 17.77 % at tt.

Planted fault
-------------

``tests/faults/shared_quad_well.patch`` draws sqp's quad as one well instead of A B B A, the
slip of a designer who drops the brace groups of the quad's row. The halves of M2 and M4 then
sit in the well tied to s1, and LVS of sqp fails on s1 and s2. The fault's build step is
``make layout``.

Not done
--------

- Antenna rules are not run.
- Resistance is not extracted.
- The output mirrors' inner nodes x1/x2 and y1/y2 are not matched (see Loop and matched nets).
- The rows are not trimmed to a common width. cmbias's P mirror rows are twice as wide as its
  other rows, so a good part of its area is empty.
- Of the models configuration's benches, only loops was run with the final extracted core.
