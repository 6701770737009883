Duira simulation cost
=====================

1 Measured run times
--------------------

Each ngspice run has one thread. The table gives the analysis time that
ngspice reported for each long bench in the CI run of a81358f
(`.ci/run` on a clean clone with an empty HOME, 2026-12-24, 8 cores),
where the drawn core is simulated from its extraction. The model bench
gives its own CPU time and the flow its wall time. The plan's budget is
2 CPU-minutes a bench and 3 CPU-minutes a corner for the model bench.

==============  =====================  ==============================================
Bench           Time a run             Note
==============  =====================  ==============================================
cycle           54 to 84 s             33 runs, 1780 s in all (three corners, ten
                                       mismatch samples at each)
inl             118 to 131 s           transient staircase, three levels of 127 codes
compliance      11 to 14 s             transient staircase, 2 x 25 levels
model           98 to 127 s            block runs, 96 core draws, electrode transient
startup         8 to 13 s              both ramps
flow            81 s (wall)            stock OpenROAD flow, NUM_CORES = 2
==============  =====================  ==============================================

The model row is not from that run: it is the bench's own CPU count at
tt, slow and fast with the redrawn core extracted, after the bench gained
96 core draws and its electrode transient (model bench runs of the
charge-spread work, one run at a time beside two cycle runs).

The loop, idle, noise, logic and block benches print no run time; each
took under a minute of wall time. The whole CI run took 9 min 5 s of wall
time and 56.4 CPU-minutes (3292 s user and 93 s system, from
/usr/bin/time around .ci/run): pytest, the channel's sign-off run with its
three planted faults, and the drawn core's run with its fault. On a
machine with 2 cores that is about 28 minutes of wall time against CI's
120.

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
