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
The bench was then moved to the default solver, at 106 to 159 s a run,
and this note blamed KLU's pivoting on nodes held only by leakage. That
cause was wrong: under KLU the deck stalls in standby before any wake,
and the wake bench, with the same sleeping channel, runs clean under
KLU. Section 4 gives the split that found the cause and the repair.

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

4 Solver and time step
----------------------

The cycle deck was split at slow under KLU, on copies of the sign-off
run folder of the nominal cycle (extracted core) run by hand with the
kit's spinit. The table gives the Newton iterations of the first 0.1 us,
in which only the power-up standby and the reset of the sequencer's
outputs happen.

=================================================  ===========  ===========  ============
Deck, KLU, 0 to 0.1 us                             Operating    Transient    Time points
                                                   point        iterations   accepted
                                                   iterations
=================================================  ===========  ===========  ============
Sequencer and drivers replaced by PWL sources      43           201          50
PWL sources into the sc_hd drivers                 2223         3387         108
Driver on EN only, the rest PWL                    43           276          50
Driver on SHORT only                               43           237          54
Drivers on the seven code inputs only              177          3354         121
Driver on C5 only (C5 stays low)                   178          3364         117
The same, driver supplied from VDDCH               50           200          50
The same, from a new source declared last          50           200          50
The same, from a new source declared first         178          3364         117
Driver on C5 from VDD, pivot threshold 0.1         61           200          50
=================================================  ===========  ===========  ============

The operating point needed dynamic gmin stepping in every case of more
than 3000 transient iterations and in no other. The whole deck under
KLU had not reached 14 us after 370 s, nor the deck with PWL sources
into the drivers 4 us after 200 s, against 12 s for 14 us with the
default solver. The stall follows no node of the channel: one driver
on one code input, which never switches in the span, starts it, and
declaring that driver's supply last instead of first stops it. It is the
numbering of the equations. KLU keeps a pivot that is at least 0.001 of
the largest entry in its column, and in standby the matrix holds
conductances from the 1e-12 S of gmin on nodes held by leakage to the
siemens of the rails, so with one order it kept pivots that cost ten to
thirty iterations a step. The open string and the floating cascode
sources are in every row of the table, clean ones too. A pivot threshold
(pivrel) of 0.1 ended the stall in every order tried, and the whole
nominal cycle at slow then gave the default solver's figures to six
digits (settle 0.0361344 LSB, charge -0.0703413 %, full scale 85.6865
and 85.8077 uA) in 25137 Newton iterations and 9034 time points, the
default solver's 25000 and 9034.

KLU alone saved only about a tenth, because the time points were set by
the clock. Each edge of the analog clock, 5 ns long, made two
breakpoints, and the step restarted at 0.5 ns after each, so a flat
microsecond took 32 points where the 100 ns bound allows 10. The clock
now reaches the sequencer as a digital node from a 1 MHz d_osc, rising
at the same times as before. The clock drives no analog node: the
cosimulated sequencer takes it, and its outputs still reach the channel
through the bridges and the sc_hd drivers with their real edges. The
nominal cycle at slow then took 3571 time points and 45 s of analysis
against 106 s.

Time reversal. The first runs with the digital clock failed at slow in
3 of 10 mismatch samples: "Error: time reversal (0.0002495->
0.0002494962041) in Icarus Shim VPI!". The step that took the clock
edge at 249.5 us, 1 us after SHORT closed, was 39 ns long and was
rejected after the cosimulated sequencer had run to the edge, and
Icarus cannot go back. With the analog clock every edge was a pair of
breakpoints, so the step that took an edge was under a nanosecond and
never rejected. The bench now includes cycle_marks.inc, written by
benches/gen_cycle_marks.py: a breakpoint 5 ns ahead of every clock edge,
after which the step restarts at a tenth of the one before, and a 25 ns
grid from each phase edge through the settle row's window. The same
sample then ran clean.

Settle and the step bound. The settle row reads the drive current from
2 us after each phase edge, where a mismatch sample can still ring. At
slow sample 3 the 100 ns bound gave 0.490 LSB, a 50 ns bound 0.373 and
the default solver at a 20 ns bound 0.335, an error falling as the
square of the step, as for the second-order Gear method. The earlier
bench, with the analog clock and the default solver, gave 0.45 LSB in
the CI run of 4ddcab2 for the same sample, so its settle figures of
ringing samples were numerical too. The 25 ns grid of the marks gives
0.331 LSB.

`make solver-check` runs the bench as committed at slow, nominal and
ten samples, and the same decks and seeds again with the default solver
and a 20 ns bound on the step, and compares settle, charge and full
scale against the tolerances of 0.01 LSB, 0.01 % and 0.01 % of full
scale.

The check at slow (`make solver-check` on the tree of a4f5199,
extracted core) gave the figures below. The bench took 52 to 70 s of
analysis a run, six runs at a time, and the reference 227 to 264 s.

==============  ===================  =====================  ==========================
Run             Settle (LSB),        Charge (%),            Full scale (uA), anodic,
                bench / reference    bench / reference      cathodic; same in both
==============  ===================  =====================  ==========================
Nominal         0.03611 / 0.03611    -0.06902 / -0.06907    85.808, 85.686
Sample 1        0.04636 / 0.04636    0.00723 / 0.00722      85.896, 85.769
Sample 2        0.04445 / 0.04445    0.68175 / 0.68173      85.935, 85.189
Sample 3        0.33077 / 0.33090    -0.26338 / -0.26342    85.572, 85.533
Sample 4        0.04117 / 0.04118    -0.91815 / -0.91812    85.592, 86.130
Sample 5        0.03942 / 0.03943    1.44202 / 1.44201      86.109, 84.823
Sample 6        0.03829 / 0.03827    0.72680 / 0.72675      86.009, 85.255
Sample 7        0.06631 / 0.06630    0.88570 / 0.88571      86.416, 85.585
Sample 8        0.04373 / 0.04373    -0.49548 / -0.49546    85.417, 85.647
Sample 9        0.11073 / 0.11075    -2.53259 / -2.53258    84.764, 86.584
Sample 10       0.03708 / 0.03709    0.12910 / 0.12910      85.233, 84.958
==============  ===================  =====================  ==========================

The largest differences are 0.00012 LSB of settling, 0.00005 % of charge
and under 0.00001 % of full scale, against 0.01 each. The reference
keeps the marks, which at a 20 ns bound only add time points. An earlier
reference without the marks (the digital clock, the default solver and
the 20 ns bound, same seeds) differed from the bench by at most
0.0046 LSB of settling (sample 3, 0.3354 LSB) and 0.0006 % of charge
over the nominal run and samples 1 to 4, 6, 7, 9 and 10, the runs whose
figures were kept from it.

In the CI run of 1099f0f (`.ci/run` on a clean clone, 2026-12-25), with
eight sign-off jobs sharing eight cores, the 33 cycle runs took 67 to
131 s of analysis each and 2909 s in all, against 4238 s in the CI run
of 6642594 with the default solver, and the whole run took
82.0 CPU-minutes. The last CI run, of c64de43, with the same benches,
took 39 to 67 s a cycle run and 63.6 CPU-minutes in all (Duira
simulation cost, section 1).
