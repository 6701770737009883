Cycle bench with the sequencer's enable
=======================================

1 Design
--------

The cycle bench drives EN from the sequencer, so the channel sleeps until
the synchronised start edge, wakes for 20 clock cycles at code 64 with
SHORT asserted, runs the cathodic, gap and anodic phases, and sleeps again
one cycle after SHORT closes. The settle and charge rows therefore judge a
channel that has just woken. The channel has its own supply source, so the
bench reads the power from VDD and from the references apart from the
sequencer's drivers. The run stops 12 us after SHORT closes.

2 Failures met
--------------

Run time after a wake. The first run with EN from the sequencer took
232 s of analysis time at tt (extracted core, 295 us) against 54 to 84 s
for the cycle before EN, and a run at slow had not ended after 7 minutes.
Runs of the first 14 us at slow gave 79506 transient Newton iterations
with EN from the sequencer against 1728 with EN held high. A loosened
current tolerance (abstol 10 pA) or a 1 TOhm shunt on every node cut that
by at most a factor of three. The cause was the KLU solver: the same 14 us
without KLU took 2362 iterations and 12.7 s. KLU had been taken for a
fifth of speed on the old deck, but once EN switches, its pivoting on
nodes held only by leakage (the open string, the cascode sources of the
Z copies) costs ten to twenty iterations a step. The bench now uses the
default solver and the default tolerances, and a nominal run takes 119 s
at each corner. The run was also cut from 30 us to 12 us after SHORT
closes and its start edge moved earlier, because the standby spans add
steps without adding to any row.

Start edge missed. With start rising at 4.2 us the sequencer never
started: its reset synchroniser releases on the clock edge at 3.5 us, the
start chain resets high, and no edge sampled start low before it rose, so
the first EN edge never came. Start now rises at 6.2 us, after two clock
edges have seen it low.

Short span of the measurement. The post script's command line still
defaulted to 30 us of short after the anodic phase, so the shortened run
failed with "the run stops before the short has lasted its span". The
default is now 12 us, as in the measurement itself.

3 Results
---------

``signoff sim signoff/duira.toml cycle --corner tt,slow,fast --samples 0``
(extracted CCII core before the output-mirror redraw, nominal, default
solver) gave the figures below.

=============================  ======  ======  ======
Figure                         tt      slow    fast
=============================  ======  ======  ======
Full scale, anodic (uA)        95.5    85.8    107.4
Settle (LSB)                   0.0146  0.0432  0.0096
Charge (%)                     -0.119  -0.116  -0.098
Pulse energy above standby     129     109     162
(nJ)
Standby power (uW)             0.0019  0.0009  0.158
Average power at 50 Hz (uW)    6.46    5.46    8.28
=============================  ======  ======  ======

The standby power is read 6 to 11 us after EN falls. The pulse_power_uw
row judges tt only, against 10 uW.
