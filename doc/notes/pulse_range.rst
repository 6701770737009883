Pulse range of the programmable sequencer
=========================================

The sequencer takes the width of each phase (width, 9 bits), the gap
between the phases (gap, 8 bits) and their order (anodic_first) at the
start edge, beside amp. It ignores a start with a width under 92 cycles.
Every sign-off bench runs duira_seq, which ties width 100, gap 20 and
cathodic first through digital pull cells, so those benches keep the
fixed cycle. The cycle bench at tt on the tree of c296b6d wrote the same
waveform, point for point, as on the tree of 36ed4b7 before the change.
The range runs below set the shortest width at 92 cycles and the largest
width times amp at 18,700 LSB-cycles at full scale.

1 Runs
------

The runs use benches/cycle.sp rewritten by benches/gen_pulse_range.py.
Each deck instantiates duira_seq_timed with its own ties, has its own
time-step marks and run length, and saves ELEC. The post (duira/post.py
pulse) finds the phase edges from the code's MSB and LSB and from SHORT
in either order and at gap 0. The charge is read as in the charge row,
from the first edge to SHORT closing, as a share of the cathodic charge.

`make pulse-range` ran on the tree of 2d498c4 at amp 63 and gap 0, in
both orders: widths 1, 2, 5 and 10 at tt, widths 20, 25 and 511 at tt,
slow and fast, and ten mismatch samples of 25 cycles at slow. The
300-cycle runs, the cross-check at width 100 and gap 20 and the mismatch
samples of 100 cycles ran with the same commands on the tree of 6082ccf,
whose RTL, benches and post are those of 2d498c4. Widths under 25, the
shortest accepted width of that RTL, ran a
build of the RTL with the shortest width lowered to 1, since the
sequencer itself starts no pulse there. In every run the CCII core was
its capacitance-only extraction, and the DAC, bias, shorting switch and
RX were schematics. The nominal runs took 17 to 124 s of analysis each,
on one thread.

At width 100 and gap 20 the range deck gave -0.124 % net charge, 95.468
and 95.512 uA and a settle figure of 0.0092 LSB, as the cycle bench does
at tt.

2 Figures
---------

The table gives the net charge, the currents over the last half of each
phase (at most 50 us), the slowest time to 1 LSB over the edges, the
lowest and highest ELEC over the pulse and the first 12 us of short, and
the headroom to the compliance window of 0.5 V to VDD - 0.5 V. The gap
is 0 in every run.

=====  ========  ======  ==========  =====================  =============  ==================  ============
Width  First     Corner  Charge (%)  Anodic, cathodic (uA)  Settling (us)  ELEC low, high (V)  Headroom (V)
=====  ========  ======  ==========  =====================  =============  ==================  ============
1      cathodic  tt      -61.10      84.4, 98.8             1.02           0.790, 1.028        +0.272
1      anodic    tt      +126.57     101.3, 92.2            1.02           0.799, 1.007        +0.293
2      cathodic  tt      -25.92      97.3, 95.5             1.90           0.789, 1.017        +0.283
2      anodic    tt      +33.06      95.4, 95.8             1.04           0.800, 1.007        +0.293
5      cathodic  tt      -9.67       95.5, 95.5             1.28           0.786, 1.017        +0.283
5      anodic    tt      +10.26      95.5, 95.5             1.08           0.802, 1.007        +0.293
10     cathodic  tt      -4.71       95.5, 95.5             1.28           0.781, 1.017        +0.281
10     anodic    tt      +4.79       95.5, 95.5             1.08           0.805, 1.010        +0.290
20     cathodic  tt      -2.31       95.5, 95.5             1.28           0.771, 1.017        +0.271
20     cathodic  slow    -2.92       85.8, 85.7             1.72           0.737, 0.953        +0.237
20     cathodic  fast    -1.68       107.4, 107.3           1.02           0.805, 1.082        +0.305
20     anodic    tt      +2.33       95.5, 95.5             1.08           0.805, 1.019        +0.281
20     anodic    slow    +2.93       85.8, 85.7             1.39           0.765, 0.956        +0.244
20     anodic    fast    +1.78       107.4, 107.3           1.02           0.843, 1.084        +0.316
25     cathodic  tt      -1.84       95.5, 95.5             1.28           0.767, 1.017        +0.267
25     cathodic  slow    -2.31       85.8, 85.7             1.72           0.733, 0.953        +0.233
25     cathodic  fast    -1.34       107.4, 107.3           1.02           0.800, 1.082        +0.300
25     anodic    tt      +1.86       95.5, 95.5             1.08           0.805, 1.024        +0.276
25     anodic    slow    +2.35       85.8, 85.7             1.39           0.765, 0.961        +0.239
25     anodic    fast    +1.42       107.4, 107.3           1.02           0.843, 1.089        +0.311
300    cathodic  tt      -0.10       95.5, 95.4             1.28           0.505, 1.018        +0.005
300    cathodic  slow    -0.05       85.8, 85.7             1.73           0.498, 0.954        -0.002
300    cathodic  fast    -0.06       107.4, 107.2           1.02           0.506, 1.083        +0.006
300    anodic    tt      +0.17       95.5, 95.5             1.08           0.804, 1.287        +0.013
300    anodic    slow    +0.30       85.8, 85.7             1.39           0.764, 1.196        +0.004
300    anodic    fast    +0.11       107.3, 107.3           1.02           0.842, 1.385        +0.015
511    cathodic  tt      +0.08       95.5, 94.9             1.28           0.307, 1.020        -0.193
511    cathodic  slow    +0.09       85.8, 85.4             1.73           0.319, 0.956        -0.181
511    cathodic  fast    +0.32       107.4, 105.6           1.02           0.286, 1.087        -0.214
511    anodic    tt      -0.01       94.9, 95.5             1.08           0.802, 1.487        -0.187
511    anodic    slow    +0.16       85.5, 85.7             1.39           0.763, 1.377        -0.177
511    anodic    fast    -0.22       105.8, 107.3           1.02           0.839, 1.607        -0.207
=====  ========  ======  ==========  =====================  =============  ==================  ============

3 Shortest width
----------------

At gap 0 the second phase loses a nearly fixed charge to the first:
42 to 46 pC at tt, 48 to 50 pC at slow and 36 to 37 pC at fast, at every
width from 1 to 25 cycles. At the turn-around the output swings from one full-scale
current to the other, which takes longer than the first phase's start
from zero (1.28 us against 0.78 us to 1 LSB at tt, cathodic first), and
the tail of the second phase after SHORT closes flows through the switch
instead of the electrode. The net charge is that loss over the phase
charge, so it falls as one over the width. At 1 and 2 cycles the phase
is no longer than the settling itself.

Without mismatch the row's 3 % would allow 25 cycles: at 20 cycles the
slow corner gives 2.92 % and 2.93 %, and at 25 cycles the net charge is
1.3 to 2.4 % over the corners and orders. The charge row is judged on
the worst of ten mismatch samples at every corner, so the shortest width
is set from samples. The table gives them, drawn with the sign-off
tool's fixed seeds.

=====  ========  ======  =======  ===========================  ===========
Width  First     Corner  Nominal  Samples, least to most (%)   Outside 3 %
=====  ========  ======  =======  ===========================  ===========
25     cathodic  slow    -2.31    -5.37 to -0.72               4 of 10
25     anodic    slow    +2.35    +0.48 to +3.83               4 of 10
92     cathodic  tt      -0.46    -2.73 to +0.86               0 of 10
92     cathodic  slow    -0.52    -2.98 to +0.91               0 of 10
92     cathodic  fast    -0.34    -2.45 to +0.90               0 of 10
92     anodic    tt      +0.52    -1.57 to +1.84               0 of 10
92     anodic    slow    +0.72    -1.43 to +2.12               0 of 10
92     anodic    fast    +0.40    -1.62 to +1.64               0 of 10
100    cathodic  slow    -0.47    -2.91 to +0.96               0 of 10
100    anodic    slow    +0.67    -1.48 to +2.07               0 of 10
=====  ========  ======  =======  ===========================  ===========

Each sample's charge follows a + b / width closely: sample 9, the worst
in every cathodic-first set, gives -5.37 % at 25 cycles and -2.91 % at
100, so -2.09 - 82 / width, which crosses -3 % at 91 cycles, and the run
at 92 gave -2.98 %, as that line predicts. The shortest accepted width
is therefore 92 cycles, the shortest at which the worst sample stays
within 3 % at every corner in both orders. The margin there is 0.02 %
at slow, and it grows only slowly with the width (0.09 % at 100). At the
sign-off timing, with its 20-cycle gap, the charge row's worst sample at
slow is -2.53 % (datasheet, CI run of c64de43). The margin follows the
channel's charge spread, which stands open as channel_charge_3sigma.

The samples at 92 cycles ran by the same command as the others (signoff
sim benches/pulse_range.toml pulse with --samples 10 at each corner and
order) on the tree of 25cc8f9 with width 92 added to the range decks,
the CCII core extracted and the other blocks as schematics.

4 Electrode window
------------------

At full scale the bench electrode (1 kOhm in series with 100 nF shunted
by 1 MOhm, from mid-supply) steps by the current through 1 kOhm at the
first edge and then ramps with the phase charge. A line fitted to ELEC
over 100 us from 5 us after the first edge of the 511-cycle runs gives
the step and the ramp, listed below. The 300-cycle runs give the same
figures. The ramp alone reaches the window at
(VDD / 2 - 0.5 V - step) / ramp.

=====  ========  ======  =========  ===================  ===================
Width  First     Corner  Step (mV)  Ramp (uV/LSB-cycle)  Window (LSB-cycles)
=====  ========  ======  =========  ===================  ===================
511    cathodic  tt      95.3       15.14                20120
511    cathodic  slow    85.5       13.59                19459
511    cathodic  fast    107.2      17.03                20136
511    anodic    tt      95.3       15.15                20109
511    anodic    slow    85.6       13.61                19425
511    anodic    fast    107.2      17.03                20128
=====  ========  ======  =========  ===================  ===================

The 300-cycle runs (18,900 LSB-cycles) end a few millivolts from the
window. ELEC dips by about 10 mV for some 10 ns at the turn-around edge
(w300_g0_cathodic-slow, 0.508 V before the edge and 0.498 V after it),
which the line leaves out. The table adds each run's headroom over the
ramp of the 511-cycle run of the same order and corner to its 18,900
LSB-cycles.

=====  ========  ======  =============  ===================
Width  First     Corner  Headroom (mV)  Window (LSB-cycles)
=====  ========  ======  =============  ===================
300    cathodic  tt      +4.7           19213
300    cathodic  slow    -2.2           18740
300    cathodic  fast    +5.7           19237
300    anodic    tt      +12.9          19752
300    anodic    slow    +3.7           19168
300    anodic    fast    +14.6          19758
=====  ========  ======  =============  ===================

Width times amp must therefore stay under 18,700 LSB-cycles at full
scale (slow corner, cathodic first), for example 296 cycles at amp 63.
The plan's estimate was about 19,000. At a lower amplitude the step is
smaller, so the bound is conservative there. The 511-cycle runs (32,193
LSB-cycles) leave the window by up to 0.21 V. Their net charge stays
within 0.32 %. At fast the first phase's current ends 1.6 % below that
of the 25-cycle run as ELEC leaves the window, and the settle figure
reaches 1.26 LSB over the 511 cycles.

5 Not covered
-------------

The runs leave out gaps other than 0 and 20, amplitudes other than 63,
mismatch other than the samples above, the crossings of the ranges, and
the drawn DAC, bias, switch and RX.
