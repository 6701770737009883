Runs after the output-mirror redraw
===================================

1 Z copy with wire resistance
-----------------------------

The core was redrawn once for the output-mirror sizes (output devices and
Z copies at 2.25 times lower W/L on the same area) and with the standby
clamps. The Z copy row was run on both extractions at codes 1 and 127.
The capacitance-only figures come from ``signoff run
signoff/duira_ccii.toml`` in the CI run of 6642594, the others from
``make zcopy-rc`` (benches/ccii_rc.toml, 4255 fF and 38439 resistors of
wiring) at 4ddcab2.

.. list-table::
   :header-rows: 1

   * - Extraction
     - tt
     - slow
     - fast
   * - Capacitance only
     - 0.000 to 0.040 %
     - -0.003 to 0.119 %
     - 0.003 to 0.028 %
   * - Wire resistance
     - 0.000 to 0.042 %
     - -0.003 to 0.125 %
     - 0.002 to 0.030 %

The two agree within 0.007 %, and both hold the row's 0.3 %. The figure at
slow grew from 0.050 % before the redraw, with the new sizes of the output
devices and copies; that growth was not studied further. Both runs ended
SIGNOFF PASS.

2 Crossings
-----------

``make crossing`` ran every bench of benches/crossing.toml at the six
crossings on the schematic at 4ddcab2, the standby, wake and leak benches
among them. Every row was met, and the README's results give the table.
The extremes are a phase margin of 61.8 degrees (ff, 1.7 V, 0 °C, low R
and C), a wake of 10.4 us (fs), a standby current of 0.0838 uA and a
leakage of 0.185 nA (ff, 1.9 V, 85 °C), and a charge of -0.176 % (ff,
1.9 V, 85 °C, high R and C). The standby row first ended "not measured"
at sf, fs and ss with low resistors, since figures under 0.001 uA fell
below the sign-off tool's guess at a wrong unit. The standby bench now
names its figure as printed, and the three reruns met the row.
