Sequencer synchronisers and the DR-7 trace
==========================================

The sequencer took start and the release of rst_n straight into its
state register. Both now pass two flip-flops first, and the rising edge
of start is detected after them. With the synchronisers in place, four of
the six DR-7 tests of the Icarus trace failed on their old rules, which
expected busy on the very edge that sampled start high.

The cause is the added latency, not a fault of the logic. A rise of
start sampled at one edge now starts the cathodic phase two edges later,
and the core leaves reset on the third edge that samples rst_n high. The
trace rules now count both delays, and every pulse that a reset cuts is
two cycles shorter than before (49, 109, 169, 469 and 718 cycles).

One stimulus changed its meaning. A reset one cycle after start rose used
to cut a pulse in its first cycle, but now lands while start is still in
the synchroniser, so no pulse begins. That step stays in the trace, and a
new step with the reset two cycles later again cuts a pulse after one
cycle.

In the transistor cycle bench, with start rising at 10.2 us, the cathodic
phase now begins at 12.5 us instead of 10.5 us and the short closes at
232.5 us (`signoff sim signoff/duira.toml cycle --corner tt --samples 0`).
The host must hold amp steady for three clock cycles after start rises,
because amp is sampled when the synchronised edge is taken.
