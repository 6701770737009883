Miller compensation of the follower: three arrangements against the shunt scheme
================================================================================

The specification describes a Miller-compensated follower. The follower's
push path does not invert from its first-stage node to X, so a capacitor
from X to the push node closes a positive loop; only the pull side can take
a Miller capacitor, directly or into the source of the pull-side fold
cascode (node d1, the indirect arrangement). Every arrangement was compared
with the present scheme, a MIM capacitor from each first-stage node to VSS.

The final comparison uses the final follower (input pair 100/7, class-AB
selector at three units, 7.2 pF MIM capacitors of 60 x 60 um, series
res_high_po of w = 1, l = 11, about 4.0 kOhm). Phase margin is the worst
over all 0 dB crossings of the loop bench, gain margin the worst over its
-180 degree crossings, and settling the cycle bench's settle figure at slow
(no mismatch). All runs are `signoff sim` on the schematic, on variant
copies of the follower outside the tree. The shunt scheme's row was
repeated on the committed cell with `signoff sim --schematic` (loop at tt
and fast, cycle at slow) and gave the same figures.

.. list-table::
   :header-rows: 1

   * - Arrangement
     - PM / GM, tt (deg / dB)
     - PM / GM, fast (deg / dB)
     - Settle, slow (LSB)
     - Charge, slow (%)
   * - Shunt: each node to VSS through its RC (the design)
     - 70.8 / 10.4
     - 68.6 / 11.6
     - 0.033
     - -0.17
   * - A1: Miller RC from X to pull, push node RC to VSS
     - 70.4 / 9.8
     - 70.5 / 10.5
     - 2.84
     - -0.40
   * - A2: indirect 3.9 pF from X to d1, push node RC to VSS
     - -125 / -8.3 (three crossings)
     - -118 (three crossings)
     - stalled, see below
     - none
   * - A3: indirect 3.9 pF from X to d1, both nodes RC to VSS
     - 58.1 / 10.2
     - 59.9 / 11.4
     - 0.30
     - 0.002

A1 keeps its margin but crosses over at 0.66 MHz at code 64 against
1.05 MHz for the shunt scheme, and its cathodic edge is still 2.8 LSB off
2 us after the edge. A2 crosses 0 dB three times at codes 1 and 64; its
cycle run at slow stalled in an oscillation at the gap edge (110.5 us) and
was stopped after 7 minutes. A3 settles within the row but gives 10
degrees less margin at fast than the shunt scheme.

The same three arrangements were first tried on the follower before its
class-AB control was made faster (selector at one unit, 3.9 pF), where they
were no better: X to pull directly gave 62.1, 42.5 and 32.0 degrees at
codes 64, 127 and 1 (tt) and 2.24 LSB of settling at tt; the indirect
capacitor of 1.35 to 5.4 pF gave several 0 dB crossings and negative gain
margin, a 6 MHz oscillation at full scale at 1.9 pF, and 59 LSB of settling
at tt at 3.9 pF; the indirect capacitor of 2.6 pF with 2 pF from pull to
VSS gave 50, 39 and 36 degrees.

Cause: the second stage drives X against the 2.46 kOhm RX, so its gain is
near one at quiescent current and a few at full scale. The Miller loop then
multiplies little, encloses the pull path's three nodes (pull, pd, GN), and
in the indirect form forms an inner loop through the fold cascode whose
poles move with the code.

Outcome: every Miller arrangement is worse on phase margin or settling, so
the shunt scheme stays, with series resistors that put a zero near 6 MHz.
The follower is therefore not built as the specification describes it; the
part stands in signoff/pending under duira_follower_miller.

Current that a Miller follower would need
-----------------------------------------

A Miller capacitor from X to the pull node appears there multiplied by the
second stage's gain A2 = gm x RX, where gm is the sum of the two output
devices' transconductances at X. To take over the dominant pole of the
shunt scheme (7.2 pF) with a capacitor that is small beside the pull
node's own load, so that the crossover stays near 1.05 MHz and the second
pole is split away from it, A2 must be about 10. That needs gm = 10 /
2.46 kOhm = 4.1 mS at X. At code 64 both output devices conduct, and their
gm/I cannot exceed the weak-inversion bound 1 / (n Vt), about 30 /V at
27 °C (n = 1.3), so each must carry at least 4.1 mS / (2 x 30 /V) = 68 uA,
where it now carries 15 uA (quiescent row). The Z copies and the two
mirror diodes carry the same current, so the quiescent current from VDD
rises by at least 4 x (68 - 15) uA = 212 uA, 380 uW at 1.8 V, and the
channel would draw about 590 uW at code 64 against the 250 uW row (207 uW
now, idle bench). Today A2 is at most 2 x 30 /V x 15 uA x 2.46 kOhm = 2.2
by the same bound. This is a hand estimate from the weak-inversion bound,
which gives the least current; a real device in moderate inversion needs
more. No run was made at that current.
