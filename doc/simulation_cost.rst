Duira simulation cost
=====================

1 Measured run times
--------------------

Each ngspice run has one thread. The table lists the analysis time that
ngspice reported for one run of each long bench at tt in the whole sign-off
run of the README's results (2026-12-24, `signoff run signoff/duira.toml
-j 5`), where the drawn core is simulated from its extraction and five runs
shared the machine with three other runs. The budget of the plan is 2
CPU-minutes a bench.

==============  ==================  ===================================================
Bench           Analysis time       Note
==============  ==================  ===================================================
cycle           194 s               212 s on average over its 33 runs in the charge row
inl             567 s               transient staircase, three levels of 127 codes
compliance      104 s               2 x 23 points of 50 mV, each by gmin stepping
startup         8 s                 both ramps
==============  ==================  ===================================================

The loop, idle, noise and block benches print no run time; each took a few
minutes of wall time at most. The spec check of the whole run took 1910 s
(32 minutes) of wall time.

The cycle bench misses its budget by a factor of about 1.6 and the inl
bench by a factor of about 4.7. The first cut's run gave 174 s and 441 s
on the schematic with the smaller follower; this run differs in both the
follower and the extraction, and the rise is not split between them. The
inl bench's first version, an operating point at each code, took 712 s at
tt because each point needs gmin
stepping (see the note on operating points), so the codes are now walked
in one transient of 1.5 us a code. The planted circuit fault is aimed at
the follower block bench (quiescent row), never at the charge row.
