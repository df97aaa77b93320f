The extracted N cell overshoots in the loops bench
===================================================

With the extracted core in the models configuration, ``signoff sim
signoff/diverserailfilter.toml loops --corner tt`` gave overshoots of 37.6 % at mid-rail and
38.8 % at VDD - 0.3 V, where the N cell carries the signal, against the loop_stability limit
of 20 %. The same bench with ``--schematic`` (drawn cells without wire loads) gave 4.3 %.

The cause is the capacitance of the drawn loop nodes of sqn. The schematic's wire-load estimate
is 3 to 3.5 fF on each of them, while the extraction gave 25 to 58 fF: the isolated p-wells put
about 15 fF from s1 and s2 to the deep n-well (vdd), the own n-wells of MF1, MF2, M7 and M8 load
d1 to d4, and the tracks and trunks add the rest. Scratch runs of the same deck with parts of
sqn's extracted capacitors removed (not kept) pointed at no single node: at mid-rail, removing
those on d3 and d4 gave 19.9 %, on d1, d2, sn1 and sn2 23.7 %, on s1 and s2 29.6 %, and all of
them 2.2 %. Splitting M1 to M4 into halves had no part in it.

Two changes to the floorplan helped. The quad row now sits between the row of its drain loads
(M5 to M8, MS1, MS2, MF1 and MF2 in sqn) and the row of M9 and M10, and the dummies moved into
wells of their own, so s1 no longer carries their well. The same bench then gave 31.3 %.
A wider track pitch (0.8 um instead of 0.6 um) took only 1 to 3 fF off each node for 15 % more
area and was dropped. The rest has to come from the N cell's loop compensation, which must be
sized for the drawn node capacitances (see Drawn core, section Loop nodes); the row stays
missed with the extracted core until then.

The second floorplan, with the cells as changed since, met the row without a change to the
compensation: M9 and M10 in the middle of their row, terminals flipped so that every loop node
crosses one channel only, and the nb sinks next to the sensors, so that sn1 and sn2 no longer
cross the quad (see "Drawn core", section Loop stability).
