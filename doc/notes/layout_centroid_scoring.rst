Finger order scored without island gaps
=======================================

The finger search scored each order as if every finger took its gate
length plus one strip. The drawn row differs where two neighbours share
no net: a new diffusion island then costs a second strip and the 1.0 um
island gap. Rows of several islands therefore missed their centroid, as
measured at the positions that the layout script draws: xpcx and xpcz
by 0.27 um each, in opposite directions, and xmpu and xmpl by 1.06 and
0.22 um. The matched output rows are single islands and were not affected.

The score now uses the positions that place() draws, with the end dummies
and island gaps. The table below gives the centroid offsets from the row
centre and the second moments of the rows that changed, taken from the
script's own placement.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - xpcx, xpcz centroids
     - -0.27, +0.27 um
     - 0, 0 um
   * - xpcx, xpcz second moments
     - 111.7, 111.7 um2
     - 140.0, 132.4 um2
   * - xpcx, xpcz islands and gate straps
     - 8 and 3
     - 9 and 2
   * - xmpu, xmpl centroids
     - +1.06, +0.22 um
     - +0.06, -0.14 um

No order of the xpcx and xpcz row (924 of them) has both its centroids on
the centre and equal second moments, and the centroid ranks first. The
z_copy row with and without wire resistance is unchanged within 0.001 %
(note 'Z copy error from source rail drop'). xmpu and xmpl keep a small
offset, because the odd finger of each forms an island of its own.
