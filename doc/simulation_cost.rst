Duira simulation cost
=====================

1 Measured run times
--------------------

Each ngspice run has one thread. The table gives the analysis time that
ngspice reported for each long bench in the CI run of 6642594 (`.ci/run`
on a clean clone with an empty HOME, 2026-12-24, 8 cores), where the drawn
core is simulated from its extraction. The model bench gives its own CPU
time and the flow its wall time. The plan's budget is 2 CPU-minutes a
bench and 3 CPU-minutes a corner for the model bench.

==============  =====================  ==============================================
Bench           Time a run             Note
==============  =====================  ==============================================
cycle           108 to 154 s           33 runs, 4238 s in all (three corners, ten
                                       mismatch samples at each)
inl             197 to 235 s           transient staircase, three levels of 127 codes
model           131 to 174 s           block runs, 96 core draws, electrode
                                       transient; run again by the bit-order fault
standby         40 to 54 s             two channels, after a pulse and from power-up
wake            44 to 50 s             two rises of EN
compliance      13 to 18 s             transient staircase, 2 x 25 levels
startup         11 to 19 s             both ramps
flow            119 s (wall)           stock OpenROAD flow, NUM_CORES = 2
==============  =====================  ==============================================

The loop, idle, noise, leak, logic and block benches print no run time;
each took under a minute of wall time. The whole CI run took 17 min 25 s
of wall time and 118.0 CPU-minutes (6935 s user and 147 s system, from
/usr/bin/time around .ci/run), against the 100 CPU-minutes that CI's
machine of 2 cores allows. A second run, of 4ddcab2 (the same circuits
and benches, with the design review's new tables), pinned to two cores
with taskset so that the sign-off tool ran two jobs at a time, took
56 min 20 s of wall time and 110.9 CPU-minutes (6528 s user and 128 s
system), its 33 cycle runs 3911 s in all (83 to 159 s each). Both runs
ended SIGNOFF PASS on both configurations, and the datasheet is generated
from the second.

The cycle bench is the cause. Its runs cost 54 to 84 s before standby
and 108 to 154 s now. The sequencer's 20 us wake, the standby spans before
the start and after the short, and the default solver in place of KLU
(which took ten to twenty Newton iterations a step after each wake; note
'Cycle bench with the sequencer's enable') each add to it, and 33 runs
multiply it. Cuts that were tried and not taken: a 250 ns step bound
(6 % fewer steps), 20 or 50 ns clock edges (8 to 12 %), the trapezoidal
method (none), and device bypass (18 % less time, but settle moved from
0.010 to 0.116 LSB at tt, an error of the bypass, not of the circuit).
The budget stays missed and stands in signoff/pending.

2 Changes against the last run
------------------------------

The last recorded CI took 157 CPU-minutes before the model and the flow.
The cycle bench, 117 of them, now runs with KLU, a 100 ns bound on the time
step and 30 us of short after the anodic phase instead of 100 us (231 s to
62 s at tt, with fs_ua, settle_lsb and charge_pct within 0.004 LSB and
0.004 % of the old run). The clock's breakpoints set most of the steps,
so a larger bound gains little more: 250 ns gave 96 s with SPARSE and
moved the charge figure by 0.02 %. The inl bench takes KLU and the same
bound (567 s to 136 s at tt, INL within 0.002 LSB). The compliance bench
walks its levels in one transient, since every DC sweep point needed gmin
stepping under the simulator's HSPICE mode (98 s to 15 s at tt, figures
within 0.0001 %; see the note on operating points).

The first CI run of this change (0d9cabc) took 53 CPU-minutes and failed
on the startup_drive row at slow, which the note on drive start-up
explains. Each planted fault reruns its row at every corner: the model
fault the model bench, the logic fault the logic bench and the circuit
fault the follower bench. The faults check of the channel took 102 s of
wall time in the CI run; its CPU time was not split out.

3 Benches of the standby repairs
--------------------------------

The leak bench now runs four channels for 2 ms at a 10 us step bound, so
that it reads the ELEC current after a pulse and from power-up once the
floating nodes of the core have settled. The
standby bench gained VMID and the cycle bench the power of VRX and VMID,
which leave their run times as they were. The table gives the analysis
time that ngspice reported, from ``signoff sim signoff/duira.toml BENCH
--corner C`` on one thread with the drawn core extracted, while other
runs shared the machine.

==========  =======  =======  =======  ======================================
Bench       tt       slow     fast     Note
==========  =======  =======  =======  ======================================
leak        102 s    104 s    103 s    2 ms, four channels
standby     31 s     47 s     33 s     two channels, 51 us
cycle       125 s                      nominal run only, --samples 0
==========  =======  =======  =======  ======================================

The three leak runs take 113 to 118 s of user time each, where the old
deck (40 us, two channels) took 20 s at tt, so they add about
4.8 CPU-minutes to CI. The wake after a 20 ms sleep (``make wake-sleep``)
runs outside CI and took 96 s at tt, 77 s at slow and 72 s at fast.
