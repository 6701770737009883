INL bow at ss, 1.7 V, 85 °C after the output-device resize
==========================================================

1 Finding
---------

After the output devices, their diodes and Z copies went to 2.25 times
lower W/L (2e28dd4), the inl bench at the ss_hot crossing (ss, 1.7 V,
85 °C, high R and C) gave -0.167 LSB on the extracted core, a bow below the
endpoint line that peaks at code 103 on the source side. The design
review's run on the extracted core before the resize gave -0.040 LSB.
The row's limit is 1 LSB and the stretch row's 0.5 LSB, so both hold and
no design change was made.

2 Cause
-------

The source cascode of the X side, xpcx, leaves saturation over the top
twenty anodic codes. Its drain X follows the DAC up to 1.294 V at code
127, which leaves 0.41 V from VDD at 1.7 V for xpox and xpcx together.
The cascode gate VCPO comes from the diode xbp, which was scaled with the
output device and so keeps five times its current density. With the
output device's overdrive up after the resize, VCPO falls with it (0.232 V
at code 127 against 0.402 V before), and xpox takes 378 mV of the 406 mV
(305 mV before). xpcx is left 28 mV against a Vdsat of 140 mV.

In triode, xpcx needs more source-gate voltage for the same current, which
lifts xpox's drain. xpox then runs at 72 mV less drain-source voltage than
its Z copy xpoz, whose own cascode stays saturated, and at the same gate
voltage GP the copy delivers more current through the output conductance
of 2.6 to 4.7 uS. The follower loop holds the X current to the X
resistor's, so the X side stays linear and the error is the Z copy's
alone. It grows steeply over the last codes, so the endpoint fit through
codes 1 and 127 tilts the line by the excess at code 127 and leaves the
bow below it, deepest near code 103. At 85 °C the output device's Vdsat
at code 127 is 217 mV against 190 mV at 0 °C (slow corner), so xpox holds
more of the headroom (378 against 356 mV), xpcx leaves saturation about
twelve codes earlier and the bow is deeper.

The extracted core adds 0.005 LSB to the schematic's figure, so the layout
plays no part. The same bow, deepest at codes 100 to 103, appears at every
crossing at 1.7 V on the extracted core (``make crossing``): -0.068 LSB
at sf, -0.096 at fs, -0.111 at ff, 0 °C and -0.116 at ss, 0 °C, both with
low resistors and a full scale of 112 to 113 uA, and -0.167 at ss_hot. At
ff, 1.9 V, 85 °C, where VDD leaves 0.2 V more above X, the INL stays
within -0.021 to 0.024 LSB, with no bow.

3 Runs
------

Every run below is at ss_hot unless named otherwise, with no mismatch, on
the cells of f560d6f, which are those of 01dbfc4. The INL runs are the
inl bench (``signoff sim benches/crossing.toml inl --corner ss_hot
--samples 0``, with ``--schematic`` for the schematic), split into the
X-side current's INL and the Z current's excess over the X current by
``python3 -m duira.inl_split RUNFOLDER``. The device margins come from
benches/inl_bow.sp (``signoff sim benches/inl_bow.toml bow --corner
ss_hot``, and ``--corner slow``), which places ELEC at the inl bench's
three levels and reads the output devices at 26 codes, one operating
point each, on the schematic, in about 4 min 20 s of one process a
corner. "Sizes before the resize" are the cells of f560d6f with the cell
changes of 2e28dd4 reverted, and "diode xbp before the resize" the cells
of f560d6f with xbp alone back at w = 12, l = 2.5. Both were run by hand
from copies outside the tree, with the same benches.

The INL and its split, ELEC at mid-supply for the excess, are as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - INL (LSB)
     - Worst code
     - X-side INL (LSB)
     - Iz - Irx at code 103 (nA)
     - Iz - Irx at code 127 (nA)
   * - Extracted core
     - -0.1667
     - 103
     - -0.0105 to 0.0100
     - 16.3
     - 264.8
   * - Schematic
     - -0.1614
     - 103
     - -0.0114 to 0.0097
     - 14.8
     - 252.2
   * - Schematic, sizes before the resize
     - -0.0402
     - 88
     - -0.0114 to 0.0102
     - 21.5
     - 58.9
   * - Schematic, diode xbp before the resize
     - -0.0673
     - 86
     - -0.0114 to 0.0097
     - 26.7
     - 99.1

At code 127 with ELEC at mid-supply, the bow bench reads the source
devices as follows (schematic).

.. list-table::
   :header-rows: 1

   * - Run
     - VCPO (V)
     - xpox Vds - Vdsat (mV)
     - xpcx Vds - Vdsat (mV)
     - xpoz Vds - Vdsat (mV)
     - Last code read with xpcx saturated
   * - ss_hot
     - 0.232
     - 161
     - -112
     - 233
     - 104
   * - slow (ss, 1.7 V, 0 °C)
     - 0.168
     - 166
     - -42
     - 187
     - 116
   * - ss_hot, sizes before the resize
     - 0.402
     - 150
     - 4
     - 158
     - 127
   * - ss_hot, diode xbp before the resize
     - 0.400
     - 88
     - 3
     - 96
     - 127

At code 64 xpcx keeps 301 mV of margin at ss_hot. Its output conductance
rises from 2.4 uS there to 2840 uS at code 127, and the Z excess at code
127 with ELEC at 0.5 V is 263 nA at ss_hot against 102 nA at slow.

Restoring the diode alone takes the bow back to -0.067 LSB, so the
cascode gate's density accounts for about four fifths of the rise. The
rest comes from the output devices' higher output conductance at their
new W/L. A fix, if one is wanted, is a lower density for xbp, which moves
margin from xpox (88 mV left with the old diode) to xpcx. None was made.
