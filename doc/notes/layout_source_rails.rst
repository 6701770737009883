Z copy error from source rail drop
==================================

The first drawn core met the z_copy row with capacitance-only extraction,
at 0.04 % or less at every corner. The same layout extracted with wire
resistance gave a Z current short by up to 0.37 %, close to the whole
0.3 % budget for mirror asymmetry. The figures below come from the ccii
block bench at codes 1 and 127, run with `signoff sim` on a copy of
signoff/duira_ccii.toml that sets parasitics = "rc".

.. list-table::
   :header-rows: 1

   * - Layout
     - tt
     - slow
     - fast
   * - 0.5 um rails, centroid order
     - -0.37 to -0.20 %
     - -0.37 to -0.18 %
     - -0.36 to -0.21 %
   * - Rails sharing the row height
     - -0.069 to -0.012 %
     - -0.074 to 0.004 %
     - -0.062 to -0.020 %
   * - Wide rails, equal second moments
     - -0.001 to 0.027 %
     - -0.008 to 0.041 %
     - 0.005 to 0.019 %

Two drops caused the error. Each row's source net ran on a 0.5 um met2
track fed from the channel at the row's left end, and the output rows carry
about 330 uA (main device, copy and diode). The common-centroid order
cancels a linear drop along such a track, but a track fed from one end
drops quadratically, and in the mirrored unit order A B C A B C C B A C B A
the X-side fingers (A) have a larger second moment about the row centre
than the Z-side ones (B). The supply columns were also 0.4 um of met3 with
the pin at the top, so the bottom row's sources sat 8.5 mV above the VSS
pin (measured on the second layout of the table). That offset is common to
X and Z, but it moves every mirror that copies the external bias.

The tracks of a row now share the row's height, with a column of via1 cuts
in every strip and a via2 stack at the channel, and VDD and VSS get 3 um
columns. The finger order of each row is searched so that every device
with more than one finger has its centroid on the row centre, and the main
device and its copy also have equal second moments (ABBABAAB for two
devices of four units). With resistance the copy error is then the same as
without it, and the sink sources at code 1 sit 1.70 mV above the VSS pin
with under 0.1 uV between the X and Z averages.

The table was taken with the cells of that time. On the final cells (60 um
capacitors with series resistors) the run with resistance gives -0.0005 to
0.030 % at tt, -0.008 to 0.050 % at slow and 0.005 to 0.021 % at fast,
against -0.0001 to 0.029 %, -0.007 to 0.045 % and 0.005 to 0.020 % for the
schematic.

Sign-off still extracts capacitance only, as the kit notes ask, so its
z_copy row cannot see this drop. The row therefore holds the error
budget's 0.3 % for mirror asymmetry rather than 1 %, and the run with
resistance is kept as the make target ``make zcopy-rc``. It repeats the
corners and the row of the drawn core's configuration on an extraction
with wire resistance (benches/ccii_rc.toml, outside CI), and is rerun
after every change to the rows or the rails.

The guard rings were then closed in metal on all four sides, collecting
rings were added around the two rows on ELEC, and the finger order was
scored at the drawn positions (notes 'Guard rings tied on one side' and
'Finger order scored without island gaps'). The table below compares
the two extractions of that layout at codes 1 and 127.

.. list-table::
   :header-rows: 1

   * - Extraction
     - tt
     - slow
     - fast
   * - Capacitance only, ``signoff run signoff/duira_ccii.toml``
     - -0.0001 to 0.030 %
     - -0.007 to 0.049 %
     - 0.006 to 0.021 %
   * - Wire resistance, ``make zcopy-rc``
     - -0.0005 to 0.031 %
     - -0.008 to 0.050 %
     - 0.005 to 0.021 %

The two agree within 0.001 %, so the rail drop stays cancelled with the
new rings and finger order. The xpcx and xpcz cascodes now have second
moments of 140.0 and 132.4 um2 instead of equal ones. Their sources are
the drains of xpox and xpoz rather than a rail, so a drop along those
tracks only shifts the drain voltage of the output devices.
