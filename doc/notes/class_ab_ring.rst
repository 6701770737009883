Class-AB control rang at full scale
===================================

After the matched devices were enlarged to the error budget's areas, the
cycle bench at slow (schematic, no mismatch) read 1.16 LSB of settling, and
larger compensation capacitors made it worse: 1.70 LSB at 5.4 pF and
3.61 LSB at 7.2 pF. The drive current rang at about 1.1 MHz after each
edge to full scale, damped by half each half period.

The loop bench showed a single 0 dB crossing with 47 to 56 degrees at
those corners, so the ring was not the main loop. The class-AB block bench,
extended from code 64 to codes 127 and 1, showed it: a 50 nA step of the
quiescent reference gave 45 to 49 % overshoot in the idle output device at
full scale at slow, against 21 to 27 % at code 64. At full scale the
minimum selector works at its highest gain, and the node cm that sets both
branch sinks had become slow, since the sinks grew to 16/8 and the diode to
4/8 for matching.

Fix: the selector's tail, its fixed pull-down and the cm diode are three
times their former width (24/2, 3/2 and 12/8), which raises the cm pole
threefold at the same sink current. Once the control is faster than the
main loop, it doubles the main loop's gain at full scale (it holds the idle
node, so both sinks move and the active node takes the whole differential
current), so the compensation grows to 7.2 pF with series resistors of
about 4.0 kOhm. The class-AB block bench (schematic, whole run of the README's results)
then gives at most 1 % overshoot and
settles within 1.65 us at every corner, and the cycle at slow settles to
0.033 LSB (`signoff sim --schematic` of the committed cell). The
quiescent current rises to about 15, 12 and 22 uA at tt, slow and fast,
inside its 3 to 30 uA row (follower block bench, schematic, in the whole
run of the README's results).

A capacitor of 1.9 pF from cm to VSS was also tried: it raised the main
loop's margin by a few degrees but slowed the control into a 0.65 MHz ring
that left 2.7 LSB 2 us after the edge.

The class-AB bench now runs at codes 64, 127 and 1 with rows of its own on
overshoot and settling time.
