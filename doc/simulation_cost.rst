Duira simulation cost
=====================

1 Measured run times
--------------------

Each ngspice run has one thread. The table gives the analysis time that
ngspice reported for each long bench in the CI run of 1099f0f (`.ci/run`
on a clean clone with an empty HOME, 2026-12-25, 8 cores, the sign-off
tool running eight jobs at a time), where the drawn core is simulated
from its extraction. The model bench gives its own CPU time and the flow
its wall time. The plan's budget is 2 CPU-minutes a bench and
3 CPU-minutes a corner for the model bench.

==============  =====================  ==============================================
Bench           Time a run             Note
==============  =====================  ==============================================
cycle           67 to 131 s            33 runs, 2909 s in all (three corners, ten
                                       mismatch samples at each), KLU at a pivot
                                       threshold of 0.1, digital clock and marks
inl             332 to 352 s           transient staircase, three levels of 127
                                       codes, KLU at a pivot threshold of 0.1
model           123 to 149 s (CPU)     block runs, 96 core draws, electrode
                                       transient; run again by the bit-order fault
leak            30 to 35 s             four channels, 2 ms
standby         28 to 30 s             two channels, after a pulse and from power-up
startup         27 to 28 s             both ramps
wake            21 to 23 s             two rises of EN
compliance      17 to 18 s             transient staircase, 2 x 25 levels
flow            105 s (wall)           stock OpenROAD flow, NUM_CORES = 2
==============  =====================  ==============================================

The loop, idle, noise, logic and block benches print no run time; each
took under a minute of wall time. The spec check took 724 s of wall time
and the faults check 85 s. The whole CI run took 14 min 13 s of wall
time and 82.0 CPU-minutes (4758 s user and 163 s system, from
/usr/bin/time around .ci/run), against the budget of 100 CPU-minutes.
It ended SIGNOFF PASS on both configurations.

The last CI run, of c64de43 (the same circuits and benches as 1099f0f;
the pending list, the datasheet's generator and the docs had changed),
took 9 min 31 s of wall time and 63.6 CPU-minutes (3697 s user and
122 s system, from /usr/bin/time around .ci/run on a clean clone with an
empty HOME, 2026-12-25) and ended SIGNOFF PASS on both configurations.
Its 33 cycle runs took 39 to 67 s of analysis each, 1736 s in all, the
inl runs 174 to 183 s, the leak runs 35 to 43 s, and the model bench 90
to 116 s of CPU a corner; the flow took 91 s. Every figure that the
datasheet prints, to three digits, is the same in both runs, and the
datasheet and the README's tables are generated from the second. The
same work took 29 % more CPU time in the first run, so the machine's
speed varies by that much from run to run, and the budget's margin is
read from the slower run, 82.0 CPU-minutes.

The inl bench took 332 to 352 s a run in the CI run of 1099f0f and 174
to 183 s in that of c64de43, against 145 s alone at tt: eight runs at a
time share the machine, and every bench's time in the table is longer
than the same bench run alone.

Earlier runs, kept for the record: the CI run of 6642594 took 17 min 25 s
and 118.0 CPU-minutes (6935 s user, 147 s system), its 33 cycle runs
108 to 154 s each under the default solver, which the bench had taken in
place of KLU on a wrong cause (note 'Cycle bench with the sequencer's
enable', section 2). A run of 4ddcab2 pinned to two cores took
110.9 CPU-minutes, and the run of f378c58, with the cycle bench repaired
but the inl, standby, wake and leak benches still on their old solver
settings, 98.4 CPU-minutes (5750 s user, 154 s system). The repair of the
cycle bench is in the same note, section 4.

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
cycle       125 s                      nominal run only, --samples 0,
                                       default solver, before the repair
==========  =======  =======  =======  ======================================

The three leak runs take 113 to 118 s of user time each, where the old
deck (40 us, two channels) took 20 s at tt, so they add about
4.8 CPU-minutes to CI. The wake after a 20 ms sleep (``make wake-sleep``)
runs outside CI and took 96 s at tt, 77 s at slow and 72 s at fast.
The leak, standby, wake and inl benches have since taken KLU at a pivot
threshold of 0.1, as the cycle bench did. In the CI run of 1099f0f the
inl and standby_ua figures print as before to three digits, and the wake
time moved from 8.31 to 8.38 us at tt and from 5.69 to 5.70 us at fast;
section 1 gives the benches' times in CI.

4 The five drawn blocks
-----------------------

With the DAC, bias, switch and RX drawn, every channel bench simulates
five extractions. The DAC's is the largest: 5375 capacitors against the
core's 341, 4502 of them between two signal nets, from Magic's 8 um
coupling halo around the tap tracks, the column and group lines and the
switch banks (note 'DAC layout', section 5). The table gives the three
CI runs of this work, each `.ci/run` on a clean clone with an empty HOME
timed by /usr/bin/time, all green with SIGNOFF PASS on the six
configurations.

========  ====  ==========  ===========  ===============  ============
Tree      Jobs  Wall time   CPU-minutes  Cycle runs       inl runs
========  ====  ==========  ===========  ===============  ============
f78791e   8     17 min 55   116.2        81 to 93 s       406 to 451 s
4af12cd   4     28 min 0    100.8        60 to 82 s       343 to 359 s
744c4db   3     38 min 0    112.6        71 to 128 s      370 to 401 s
========  ====  ==========  ===========  ===============  ============

The cycle runs took 39 to 67 s and the inl runs 174 to 183 s in the run
of c64de43, with only the core drawn. Copies of the cycle deck of the
run of f78791e at tt, run by hand, give the split. The same deck alone
took 31 to 48 s of analysis from one run to the next. With the DAC's
schematic in place of its extraction it took 21 to 25 s, and with the
extraction's capacitors taken out 22 to 35 s. The capacitors double the
time spent in factoring the matrix (7.4 s against 3.3 s). Grounding
every coupling capacitor, or dropping those under 0.3 fF, changed the
total by less than the machine's own spread. Eight copies side by side
took 80 to 85 s of user time each, and four side by side 54 to 65 s.

The budget of 100 CPU-minutes is missed after three recorded attempts:
shields in the DAC (signal pairs from 5195 to 4502, with no run time
gained that the machine's spread would show), four jobs, and three jobs.
It stands in the pending list as ci_cpu_minutes with the best figure,
100.8 CPU-minutes. A floorplan of the DAC with its switches beside the
string rows, which would end most of the coupling, was not drawn.
