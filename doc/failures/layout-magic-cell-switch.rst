Magic crashed while drawing the second cell
===========================================

The first version of layout/core.tcl measured each new device size in a scratch cell when it
first met it, which meant loading the scratch cell and then the cell being drawn again for
every new size. sqn alone came out right, but a run of all the cells (``make layout``) ended
in a segmentation fault while sqp was being drawn, with no GDS for sqp.

Every device size of a cell is now measured in one pass before the cell is loaded, so the
script switches cells twice per cell. The crash was not traced further inside Magic, but it
has not come back: ``make layout`` has written all three GDS files in every run since. The
Makefile fails if Magic exits with an error or leaves any of them out.
