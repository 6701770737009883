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
rerun. With the sequencer's EN the settling of mismatch samples at
slow reached 0.30 and 0.71 LSB in two of ten samples of attempt 3 (the
row judges the nominal run, 0.033 LSB). An earlier version of this note
blamed the wake. The cause is the ring after the anodic edge (code 64
to 127), where the push path takes the full-scale current, 140 us after
the wake, and the bench's 100 ns step bound, which overstated it. In
the kept design at slow, sample 3 of the cycle bench (`make
solver-check`, tree of a4f5199, extracted core) is 6.20 LSB high 1.2 us
after the anodic edge, 0.64 LSB low at 1.8 us and 0.33 LSB low at 2.0 us,
where the settle row starts, while the first edge after the wake is
within 0.04 LSB at 2.0 us. The time to stay within 1 LSB is 1.27, 1.14,
1.49 and 1.02 us after the cathodic, gap, anodic and short edges. With
the earlier 100 ns bound and no marks the same sample read 0.45 to
0.49 LSB (note on the cycle with EN, section 4).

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

Every binding row holds, and charge_3sigma is met on the model at every
corner; draws of the whole channel put it over the row (section 7). The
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

7 Whole-channel draws
---------------------

The model rebuilds the spread from block draws, so `make draws`
(benches/draws/draws.toml, outside CI) checks it against draws of the
whole channel. Each of 96 channels sits in a deck of its own, with the
drawn core's capacitance-only extraction, the schematic bias, DAC and
shorting switch, the kit's mismatch switch set and its own seed (101 to
196). The operating points are taken at DC with ELEC held at mid-supply
at codes 1, 64 and 127, and each is checked: a deck whose operating point
falls back to a transient, or whose channel drives less than 40 uA at
full scale, copies it with more than 5 % error, leaves more than 5 uA at
code 64 or sits more than 20 mV off the DAC, voids the run. A draw's net
charge comes from its three ELEC currents over the cycle's 100, 20 and
100 us, as in the model. Its X part (follower offset and string) is the
charge that its X currents alone would move through the nominal
channel's Z to X ratios, and its Z part (the copies' gain errors and the
class-AB copies' code-64 current) is the rest. The same run repeats the
model bench's decks with their seeds, so the model's figures below are
those of the sign-off run, and splits the model's Monte Carlo alike
(offset and string alone, then the copies alone). Every interval is the
90 % chi-square interval of a sigma from 96 draws.

The table gives the figures at tt (`make draws`, run build/draws/tt,
draws on the extracted core, model from the model bench's decks).

===================================  =========================  =========================
Figure at tt                         Draws, extracted core      Model
===================================  =========================  =========================
Charge sigma (%)                     0.699 (0.625 to 0.795)     0.588 (0.526 to 0.668)
Three-sigma charge (%)               2.10 (1.88 to 2.39)        1.80 (1.62 to 2.04)
Charge mean (%)                      0.006                      0.040
X part sigma (%)                     0.520 (0.465 to 0.591)     0.454 (0.406 to 0.516)
Z part sigma (%)                     0.400 (0.358 to 0.455)     0.435 (0.389 to 0.495)
Offset sigma at code 64 (mV)         0.573 (0.512 to 0.651)     0.506 (0.452 to 0.575)
===================================  =========================  =========================

The next table gives the same figures at slow (`make draws`, run
build/draws/slow).

===================================  =========================  =========================
Figure at slow                       Draws, extracted core      Model
===================================  =========================  =========================
Charge sigma (%)                     0.724 (0.647 to 0.823)     0.602 (0.538 to 0.684)
Three-sigma charge (%)               2.28 (2.05 to 2.57)        1.94 (1.75 to 2.19)
Charge mean (%)                      0.105                      0.139
X part sigma (%)                     0.511 (0.457 to 0.581)     0.438 (0.392 to 0.498)
Z part sigma (%)                     0.447 (0.400 to 0.508)     0.470 (0.420 to 0.534)
Offset sigma at code 64 (mV)         0.562 (0.503 to 0.639)     0.488 (0.437 to 0.555)
===================================  =========================  =========================

The draws spread 19 % more than the model at tt and 20 % more at slow.
The intervals overlap, and an F test of the two variances (96 draws
each) gives p = 0.09 at tt and 0.07 at slow. The two corners take the
same seeds, so they are not independent evidence. At tt the draws'
variance exceeds the model's by 0.143 square percent, of which the X
part gives 0.065, the correlation of the two parts 0.108 and the Z part
-0.029.
The offset sigma is 0.585, 0.573 and 0.565 mV at codes 1, 64 and 127 at
tt (0.576, 0.562 and 0.553 mV at slow) against the model's 0.506 mV
(p = 0.25), and the string adds 0.193 mV of tap sigma at code 64 at both
corners. The draws' X and Z parts correlate at +0.14 at both corners,
while the model's total and parts imply -0.13 at tt and -0.12 at slow,
from the covariance that its fit finds between the offset and the
copies. With 96 draws either correlation lies within about 1.4 standard
errors of zero. The Z part agrees with the model within its interval,
and the charge is Gaussian (Shapiro-Wilk p = 0.21 at tt, 0.16 at slow).
The held-out draws of the design review (Review of the standby work,
R6-2), with other seeds, gave 0.629 % at tt and the same offset sigma.

The stretch row charge_3sigma, judged on the model, gives 1.80 % (90 %
interval 1.62 to 2.04) at tt and 1.94 % (1.75 to 2.19) at slow, and
holds. The whole channel gives 2.10 % (1.88 to 2.39) at tt and 2.28 %
(2.05 to 2.57) at slow, over the row's 2 %, and at slow its whole
interval lies above it. On these draws the model reads the three-sigma
charge about 0.3 % low at both corners. The difference is not
significant at the 5 % level on 96 draws each, yet it takes the whole
channel over the row. The row is therefore open in the pending list as
channel_charge_3sigma, with the draws' figures and the three attempts of
sections 2 to 4; a further sizing attempt belongs to a later issue.

A draw costs about 14 s of CPU with the kit loaded (13 s of analysis on
average). Four channels in one deck took 32 s a draw, because every
operating point goes through dynamic gmin stepping and the matrix grows
with the channels, so the bench runs one channel a deck, three decks at
a time. `make draws` took 3054 s of CPU (51 CPU-minutes) and 19 minutes
for both corners on the shared machine, of which the model's decks take
about 2 CPU-minutes a corner.

8 Cycle sample 9
----------------

Sample 9 of the charge row (`signoff sim signoff/duira.toml cycle
--samples 10`, extracted core) gives -2.46, -2.53 and -2.32 % at tt,
slow and fast, against -0.92 to 1.44 % for the other nine. The sign-off
tool seeds sample K with `.option seed=K` and the kit's mismatch switch
set, and the kit draws each device's threshold in netlist order, so
`python3 -m duira.draws sample RUN.sp --seed 9 --out FOLDER` turns a
cycle sample's deck into operating points at codes 1, 64 and 127 with
every device line in its place. The sequencer's outputs are left open
and the codes and EN forced, and the electrode's capacitor is shorted.
At tt this gives -96.42, -0.706 and 94.39 uA, the cycle's plateau
currents, so the sample is a DC draw. Its net charge from these
currents is -2.25 %, against 0.04 % without mismatch, which is
-3.2 sigma of the whole-channel draws at tt (section 7).

The table sets its X offset (X against the DAC output) and its code-64 Z
current apart at each corner (runs build/sample9-tt, -slow and -fast
of `python3 -m duira.draws sample` on the first sample's deck of each
corner with --seed 9, slow and fast with --points, extracted core). The
code-64 Z current is the X current, which the offset and the string
set, plus the residual that the copies leave.

===================================  ==========  ==========  ==========
Sample 9 at DC, code 64              tt          slow        fast
===================================  ==========  ==========  ==========
X offset (mV)                        -1.403      -1.393      -1.410
Tap against nominal (mV)             +0.106      +0.106      +0.106
X current (uA)                       -0.510      -0.447      -0.576
Z current less X current (nA)        -196        -177        -238
Z current (uA)                       -0.706      -0.624      -0.815
Net charge at DC (%)                 -2.25       -2.25       -2.17
===================================  ==========  ==========  ==========

Without mismatch the offset is under 3 uV and the residual 3 to 6 nA.
At tt the offset lies at -2.45 sigma of the whole channel's 0.573 mV and
the residual at -2.2 sigma of its 92 nA (the draws of section 7), both
in the same direction, while the tap lies at +0.55 sigma.

The devices behind them were found at tt by reading each transistor's
threshold shift (the kit's delvto) in the sample's deck and in the same
deck without mismatch, and by raising the threshold of each group of
parallel fingers of the core and the bias by 1 mV in the nominal deck,
one group at a time (89 groups). A group's share is its mean shift times
that sensitivity. The table lists the shares that matter.

==============================  ===========  ==========  ============  ===========
Device (fingers)                Shift (mV)   Offset      Residual      Charge
                                             (mV)        (nA)          (%)
==============================  ===========  ==========  ============  ===========
Fold source xp2 (4)             -0.679       -0.559      0             -0.508
Input device xm1, on Y (8)      +0.372       -0.371      0             -0.334
Input device xm2, on XS (8)     -0.291       -0.290      0             -0.264
Fold source xp1 (4)             +0.213       -0.175      0             -0.158
Branch sink xns2 (4)            -0.243       -0.117      0             -0.107
Branch sink xns1 (4)            -0.219       +0.105      0             +0.095
Z source copy xpoz (8)          -0.461       0           -113          -0.503
Z sink copy xnoz (8)            -0.258       0           -78           -0.348
Sink output device xnox (8)     +0.225       0           -68           -0.297
Source output device xpox (8)   -0.036       0           +9            +0.039
Sum of all 89 groups                         -1.405      -252          -2.386
Rest                                         -0.000      +51           +0.091
==============================  ===========  ==========  ============  ===========

The offset is the follower's first stage alone: the XS-side fold source
xp2 and the two input devices give 1.22 mV of the 1.40 mV, and the rest
comes from xp1 and the branch sinks. The residual is the copies: the Z
source copy xpoz and the Z sink copy xnoz, and the sink output device
xnox that they copy against. The shares explain the offset to 0.4 uV.
The residual's rest of +51 nA is not linear in the shifts: the sample's
own class-AB draw sets the output devices' code-64 current to 12.1 and
12.6 uA against 16.4 uA nominal, 25 % less, and the copies' errors scale
with it (0.25 times 252 nA is 63 nA). No device is extreme: the largest
shifts are -2.2 (xpoz), -2.0 (xp2) and +1.8 (xm1) times their own sigma,
the kit's threshold mismatch over the fingers' area. Every large share
pulls the charge the same way, and that puts the sample past -3 sigma.
