Duira error budget
==================

1 Basis
-------

The channel current is I = a (Vtap + Vos - VRX) / (RX + Rsrc) (1 - 1/A) + Gout (VE - VE0),
where a is the gain of the source or sink Z mirror, Vos the offset of the
follower at X, A its loop gain and Gout the output conductance at ELEC. One
LSB is 1.588 uA nominally. The budget below was set from the channel plan
before any device was sized, and each share carries the sizing rule that
follows from it.

2 INL
-----

The INL limit of the specification is 1 LSB with ELEC anywhere from 0.5 V
to VDD - 0.5 V, endpoint fit, before trim and without mismatch. The table
splits it.

============================================  ==========  ==========================================================
Source                                        Allowance   Sizing consequence
============================================  ==========  ==========================================================
Follower gain change with output current      0.3 LSB     Loop gain at least 70 dB at every code
X-node offset change with code                (in above)  Systematic offset of the class-AB stage under 0.2 mV
Mirror ratio, source against sink             0.1 LSB     Systematic difference under 0.3 % at every corner
Output impedance across the window            0.3 LSB     Gain of each half moves under 0.3 % from 0.5 to VDD - 0.5 V
Class-AB crossover around code 64             0.2 LSB     Quiescent current at least 3 uA in each output device
Leakage and the rest                          0.1 LSB
============================================  ==========  ==========================================================

A source-sink ratio error tilts the endpoint line and appears at code 64
as half the difference, so 0.3 % of full scale there is about 0.1 LSB. The
output-impedance share sets Rout: 0.3 % of 100 uA over 0.8 V is 375 nA/V,
so the cascoded copies need at least 2.7 MOhm, and the charge share below
asks for more.

3 Charge balance
----------------

The charge limit is 3 % of the phase charge at the worst of ten fixed-seed
mismatch samples at every corner. The slow corner has the smallest phase
charge (8.6 nC), so the shares are held against it. They sum to 2.5 %,
leaving 0.5 % of margin.

============================================  ==========  ==========================================================
Source                                        Allowance   Sizing consequence
============================================  ==========  ==========================================================
Random: follower offset, mirror mismatch      1.4 %       Offset sigma under 0.4 mV (0.89 % of charge per mV);
                                                          per-mirror sigma under 0.3 %
Systematic: mirror asymmetry, X offset        0.5 %       Asymmetry under 0.3 %, systematic offset under 0.2 mV
Edges: settling, decoder, switch injection    0.5 %       Under 43 pC per pulse
Output resistance                             0.1 %       Rout at least 10 MOhm, as ELEC moves up to 0.3 V between phases
============================================  ==========  ==========================================================

The random share is the 90th percentile of the worst of ten samples,
2.56 sigma, so the combined sigma must stay under 0.55 %. With the kit's
mismatch coefficients (Avt of 5.86 mV um for pfet_01v8, 3.36 for nfet_01v8
and 5.46 for nfet_01v8_lvt) that asks for about 700 um2 for each lvt input
device, 760 to 1,350 um2 for each pfet_01v8 output device (0.2 to 0.15 V of
overdrive) and about 450 um2 for each nfet_01v8 one.

4 Status
--------

The follower's matched devices now have the areas of section 3: 700 um2
for each nfet_01v8_lvt input device (100/7), 750 um2 for each pfet_01v8
output device and its Z copy (300/2.5), and 450 um2 for each nfet_01v8
one (150/3), drawn in common centroid with their copies. The first cut had
200, 225 and 120 um2.

The spread was measured with `make spread`: 30 fixed-seed mismatch samples
of the cycle bench at tt on the schematic (run of 2026-12-24, final
follower).

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
     - Budget
   * - Sigma of the net charge
     - 0.68 %
     - under 0.55 %
   * - Mean of the net charge over the samples
     - -0.32 %
     - (systematic share 0.5 %)
   * - Mean plus three sigma
     - 2.36 %
     - (stretch row: three sigma under 2 %, from the model)
   * - Worst of the 30 samples
     - -2.12 %
     - 3 % (charge row)
   * - Sigma of the anodic current (pfet_01v8 copy)
     - 0.55 %
     - 0.3 % a mirror
   * - Sigma of the cathodic current (nfet_01v8 copy)
     - 0.45 %
     - 0.3 % a mirror

The first cut's charge figures spread with a sigma near 1.05 %. The sigma
is now 0.68 %, still 24 % above the budget's 0.55 %. The anodic and
cathodic currents are nearly uncorrelated over the samples (correlation
0.17), so the spread comes from the two mirrors rather than from the
follower's offset, which would move both phases alike: each mirror spreads
about 1.5 to 1.8 times the 0.3 % that the kit's threshold coefficient
alone predicts for these areas. At 2.56 sigma the random share is then
1.75 % against its 1.4 % allowance, and the budget sums to 2.85 % against
the 3 % row instead of 2.5 %. The charge row itself, the worst of ten
samples at every corner on the extracted core, is in the results table of
the datasheet. Larger output devices would close the gap at the cost of the
output-gate poles; they are not drawn yet.

The loop gain is 52.4 to 53.7 dB at code 64 and 60.3 to 63.6 dB at full
scale (loop bench, extracted core, whole run of the README's results, tt,
slow and fast), under the 70 dB that the
follower share assumes. Its effect on INL is small because the gain error
multiplies the current, so the INL row, not this rule, is the judge.

The model bench sets each allowance beside the model's own share of it at
every corner, and the datasheet (section 6) prints that table from the
whole sign-off run. Every INL share is under a tenth of an LSB.

The follower's offset is itemised by device with the offset bench
(benches/blocks/offset.sp, run by hand through benches/blocks/blocks.toml).
Each device's threshold is moved by 1 mV through its delvto, the change of
the offset at X gives its sensitivity, and the kit's matching constant
over the root of the device's area gives its threshold sigma (sw_mm_vth0
of the kit's global model parameters: 5.456 mV um for nfet_01v8_lvt,
5.856 for pfet_01v8 and 3.356 for nfet_01v8). The kit draws no other
mismatch for these devices. Each sensitivity equals the device's gm over
the input pair's within 3 %. The table gives the share of each pair, its
two devices summed in power, at code 64 on the schematic (offset bench,
kept design; the first stage is the same as before the output devices
were resized).

=====================================  ===========  ========  ========  ========
Pair                                   Devices      tt (mV)   slow      fast
=====================================  ===========  ========  ========  ========
Input pair, nfet_01v8_lvt 100/7        xm1, xm2     0.292     0.292     0.293
Fold sources, pfet_01v8 45/6.5         xp1, xp2     0.376     0.367     0.384
Branch sinks, nfet_01v8 16/8           xns1, xns2   0.173     0.142     0.200
Fold cascodes                          xpc1, xpc2   0.013     0.013     0.011
Pull-path mirror                       xdp2, xmp2   0.002     0.001     0.002
Push and pull transconductors          xmpu, xmpl   0.001     0.001     0.002
Selector                               xsa to xsr2  0.000     0.000     0.000
Every other device (24)                             0.001     0.001     0.001
Sum in power                                        0.506     0.490     0.523
Draws of the model bench (96)                       0.506     0.488     0.523
=====================================  ===========  ========  ========  ========

The draws' sigma (model bench, 96 core draws, schematic) has a 90 %
interval of 0.45 to 0.57 mV at tt, so the itemisation accounts for the
whole offset. The fold sources hold 55 % of the variance and the input
pair 33 %, so a chopper around the pair would cancel little. Past the
first stage nothing counts, because the second stage's errors are
divided by the first stage's gain.

The model's charge spread has four parts of similar size: the follower
offset (0.89 % of charge a millivolt, moving both phases alike), the
source and sink copies at full scale, and the code-64 Z current that the
class-AB copies leave at the quiescent current (about 100 nA sigma, which
flows through all 220 us of the pulse). The note on the charge spread
from the model records three sizing attempts against the stretch row.
The output devices now run at 2.25 times less W/L on the same areas
(pfet_01v8 200/3.75, nfet_01v8 100/4.5), which lowers their gm/I and with
it both the copies' spread and the code-64 current.
