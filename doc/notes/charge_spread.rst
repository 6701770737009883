Charge spread from the model
============================

The stretch row charge_3sigma asks for a three-sigma net charge under 2 %
of the phase charge from the model under mismatch. The model bench
takes its mismatch from block draws: 96 draws of the core (bias,
follower, Z mirrors and RX), run as eight decks of twelve separate
instances with the kit's mismatch switch set and a seed a deck, and four
draws of the DAC string. Each core draw gives three things:

- the follower's offset at X at code 64;
- the code-64 Z current that the X current does not explain, which the
  class-AB copies leave at the quiescent current;
- each mirror's gain error at two currents (codes 127 and 88 for the
  source, 1 and 40 for the sink), after the code-64 current is taken out,
  split into a threshold part and a current-factor part with the output
  device's gm/I at each current.

The gm/I of each code is read from a sense device of the same type and
length on the output gate in the nominal core deck. The numpy Monte Carlo
(20,000 draws, fixed seed) rebuilds each code's error as b + (gm/I at the
code's current) dVt for its half and adds the code-64 current at every
code. The figure is the magnitude of mean plus or minus three sigma. Its
90 % interval is the chi-square interval of a sigma from 96 draws (0.894
to 1.137 times the sigma), the mean being systematic.

1 Present design
----------------

The table gives the model's figures for the design before the sizing
attempts (model bench on the schematic, runs model-scratch-tt,
model-scratch-slow and model-present-fast of this work).

===================================  ==============  ==============  ==============
Figure (model, schematic)            tt              slow            fast
===================================  ==============  ==============  ==============
Three-sigma charge (%)               2.26            2.24            2.10
90 % interval (%)                    2.04 to 2.54    2.02 to 2.54    1.90 to 2.37
Charge sigma (%)                     0.686           0.711           0.645
Charge mean (%)                      -0.203          -0.110          -0.167
Follower offset sigma (mV)           0.506           0.488           0.523
Source mirror sigma at 63 LSB (%)    0.284           0.318           0.236
Sink mirror sigma at 63 LSB (%)      0.280           0.315           0.228
Code-64 Z current sigma (nA)         107             95              128
===================================  ==============  ==============  ==============

The extracted core at tt gives the same 2.26 % (2.04 to 2.54). The
charge has four parts of similar size. The follower offset moves both
phases alike at 0.89 % of charge a millivolt (0.45 %). The two copies
spread by about 0.28 % each at full scale. The code-64 current flows
through all 220 us of the pulse and spreads the charge by about 0.25 %.
The string adds about 0.13 %. The mean of about -0.2 % comes from the
DAC, whose code-64 tap sits 0.26 mV below VRX since the string gained its
end switches. The earlier figures of 2.03 to 2.29 % came from 32 draws
with every code given the full-scale mirror error and no code-64 current.

The offset bench itemises the offset by device (error budget, section
4). The fold sources hold 0.376 mV of the 0.506 mV at tt, the input pair
0.292 mV and the branch sinks 0.173 mV, and nothing past the first stage
counts.

2 Attempt 1: output devices at lower W/L, tt only
--------------------------------------------------

The output devices, their diodes and Z copies kept their area at 2.25
times less W/L (pfet_01v8 200/3.75 in place of 300/2.5, nfet_01v8 100/4.5
in place of 150/3), and the cascode-gate diodes xbp and xbn were scaled
to keep their current density against the main devices. The earlier
model (32 draws) gave 1.89 % against 2.12 % at tt on the schematic. The
cycle at fast was not finished then, and the other corners were not run.

3 Attempt 2: fold sources and branch sinks
------------------------------------------

The itemisation puts the fold sources first, so they and the branch
sinks took 2.25 times their area at the same W/L and current, with their
diodes scaled alike: xp1 and xp2 pfet_01v8 67.5/9.75 (45/6.5 before),
xfbp 11.25/9.75, xns1 and xns2 nfet_01v8 24/12 (16/8), xdcm 18/12. The
quiescent current does not change. The offset bench gives 0.404, 0.395
and 0.414 mV at tt, slow and fast, and the draws 0.398, 0.387 and
0.408 mV.

4 Attempt 3: attempt 1 at every corner
--------------------------------------

Attempt 1 was carried through the new model and every binding row at
the three corners, with the sizes above unchanged.

5 Results
---------

Both attempts were run through every binding row at tt, slow and fast on
the schematic, from scratch copies of the cells and of the sign-off
configuration. The cycle bench took the sequencer's EN, which the
sequencer now drives, and the default solver, because KLU stalled on it
once EN switched. The logic rows do not see the cells and were not
rerun. Note that with the sequencer's EN the settling of mismatch
samples at slow reached 0.30 and 0.71 LSB in two of ten samples of
attempt 3 (the row judges the nominal run, 0.033 LSB); the wake phase,
not the sizing, is the suspect, since with EN tied high the worst
sample at slow settles to 0.19 LSB on the extracted core.

======================================  ============================  ============================
Row (schematic)                         Attempt 2, tt / slow / fast   Attempt 3, tt / slow / fast
======================================  ============================  ============================
charge_3sigma, model (%)                2.15 / 2.15 / 1.99            1.96 / 1.86 / 1.85
90 % interval, tt (%)                   1.94 to 2.41                  1.77 to 2.20
Charge sigma (%)                        0.647 / 0.680 / 0.608         0.588 / 0.602 / 0.565
Follower offset sigma (mV)              0.398 / 0.387 / 0.408         0.506 / 0.488 / 0.523
Source mirror sigma (%)                 0.281 / 0.313 / 0.233         0.195 / 0.220 / 0.161
Code-64 Z current sigma (nA)            114 / 102 / 135               97 / 87 / 113
model_fs (%)                            0.012 / 0.009 / 0.022         0.024 / 0.012 / 0.251
inl (LSB)                               -0.030 / -0.026 / -0.029      -0.033 / -0.055 / -0.111
compliance (%)                          0.113 / 0.110 / 0.110         0.064 / 0.048 / 0.144
charge, worst of 10 samples (%)         -1.68 / -1.73 / -1.52         -1.57 / -1.58 / -1.41
settle (LSB)                            0.169 / 0.682 / 0.022         0.010 / 0.033 / 0.012
function, full scale (uA)               95.1 / 85.4 / 107.0           95.1 / 85.4 / 107.0
phase_margin (deg)                      74.3 / 74.3 / 72.0            66.5 / 69.3 / 64.3
startup (us)                            1.16 / 2.03 / 0.64            1.06 / 2.08 / 0.63
startup_drive (us)                      11.1 / 15.6 / 7.5             7.9 / 12.0 / 5.1
idle_power, tt (uW)                     204.7                         193.6
noise, tt (nA)                          9.81                          8.57
======================================  ============================  ============================

Every binding row holds for both, although attempt 2 settles to
0.68 LSB at slow (one sample 1.38 LSB) against 0.033 for attempt 3,
because its larger fold sources and branch sinks slow the first stage
and the class-AB control after the wake. Attempt 2 lowers the offset as
itemised but leaves the copies and the code-64 current, which together
outweigh it, so it gains only 0.1 %. Attempt 3 lowers the gm/I of the
output devices by about 1.4 times at full scale and at the quiescent
current alike, and with it both copies' spread and the code-64 current.
It brings the model under 2 % at every corner, with lower quiescent
power and more margin in settling and drive start-up, at the cost of
phase margin (64.3 degrees at fast against 72.0) and of a larger model
error at ELEC 0.5 V at fast (0.25 %, where the sink copy runs out of
headroom sooner than the linear output conductance of the fit assumes).
Attempt 3 is kept and the core redrawn with it.

6 Kept design, extracted
------------------------

The redrawn core (182 x 264 um, SIGNOFF PASS on its own configuration)
was run through the binding rows at the three corners with the sign-off
configuration of the channel, its extraction in every bench (runs
real-BENCH-CORNER of this work). The cycle bench was a copy of the
committed one that only leaves the sequencer's new en output open and
runs 20 us longer for the wake phase, with EN tied high and KLU, because
the committed bench does not yet connect that port.

======================================  ==========================
Row (extracted core)                    tt / slow / fast
======================================  ==========================
charge_3sigma, model (%)                1.95 / 1.85 / 1.85
90 % interval (%)                       1.77 to 2.19 / 1.66 to 2.09 / 1.67 to 2.08
model_fs (%)                            0.027 / 0.011 / 0.197
inl (LSB)                               -0.034 / -0.059 / -0.086
compliance (%)                          0.061 / 0.051 / 0.113
charge, worst of 10 samples (%)         1.81 / 1.95 / 1.85
settle (LSB)                            0.010 / 0.035 / 0.005
function, full scale (uA)               95.1 / 85.4 / 107.0
phase_margin (deg)                      65.3 / 68.9 / 63.6
startup (us)                            1.18 / 2.17 / 0.68
startup_drive (us)                      7.9 / 11.5 / 5.3
quiescent (uA)                          15.3 / 12.1 / 22.2
classab_overshoot (%)                   0.85 / 0 / 0.92
classab_settle (us)                     1.15 / 1.66 / 0.89
idle_power, tt (uW)                     207.0
noise, tt (nA)                          8.75
======================================  ==========================

Every binding row holds, and charge_3sigma is met at every corner. The
upper end of its 90 % interval still lies above 2 %, so 96 draws cannot
rule out a true figure over the row at any corner. The planted bit-order
slip still fails model_fs (1.63 % at tt on a patched copy of the tree).
The model's INL with ELEC at mid-supply is set beside the inl bench's at
the same level in the table below.

==========  ==========================  ==========================
Corner      Model (LSB)                 inl bench, extracted (LSB)
==========  ==========================  ==========================
tt          0.003 / -0.021              0.005 / -0.027
slow        0.000 / -0.041              0.000 / -0.056
fast        0.006 / -0.018              0.008 / -0.022
==========  ==========================  ==========================
