Charge spread from the model
============================

The 30-sample spread of the cycle at tt (schematic) has a sigma of 0.68 %
and a mean of -0.32 %, so mean plus three sigma is 2.36 % against the
2 % of the charge_3sigma stretch row. The model bench takes its mismatch
from block draws instead: 32 draws of the core (bias, follower, Z mirrors
and RX) and four of the DAC string, each run with the kit's mismatch
switch set and its own seed. Each mirror's gain error is read at two
currents and split into a threshold part and a current-factor part with
the output device's gm/I at each current. A numpy Monte Carlo of 20,000
draws with a fixed seed then gives the charge.

1 Present design
----------------

The table gives the model's figures for the design as it stands
(`signoff sim signoff/duira.toml model`, extracted core, no samples).

===================================  ========  ========  ========
Figure                               tt        slow      fast
===================================  ========  ========  ========
Three-sigma charge (%)               2.15      2.29      2.03
Charge sigma (%)                     0.71      0.74      0.67
Charge mean (%)                      0.03      0.06      0.02
Follower offset sigma (mV)           0.55      0.53      0.56
Source mirror sigma at 63 LSB (%)    0.34      0.38      0.30
Sink mirror sigma at 63 LSB (%)      0.32      0.36      0.28
Source threshold part (mV)           0.28      0.30      0.26
Sink threshold part (mV)             0.21      0.23      0.20
Source current-factor part (%)       0.12      0.15      0.11
Sink current-factor part (%)         0.14      0.18      0.12
===================================  ========  ========  ========

The threshold parts lie close to the kit's coefficients for the drawn
areas, 0.30 mV for the pfet_01v8 pair of 750 um2 and 0.22 mV for the
nfet_01v8 pair of 450 um2, and the current-factor parts add about
0.13 %. The model does not see mirrors that spread 1.5 to 1.8 times the
threshold prediction. It puts the largest single share in the follower's
offset instead: 0.55 mV against the budget's 0.4 mV, worth about 0.45 % of
charge sigma, which moves both phases the same way. The gap between the
cycle's anodic and cathodic spreads (0.55 % and 0.45 %) and the blocks'
(0.34 % and 0.32 %) is not explained yet.

2 Sizing attempt
----------------

One attempt was evaluated on copies of the cells outside the tree. The
output devices, their diodes and Z copies kept their area at 2.25 times
less W/L (pfet_01v8 200/3.75 in place of 300/2.5, nfet_01v8 100/4.5 in
place of 150/3), which lowers their gm/I at full scale by about 1.4 times. The
cascode-gate diodes xbp and xbn were scaled to keep their current density
against the main devices. The table compares the model at tt on the
schematic, since the drawn core was not redrawn.

===================================  ========  ========
Figure (tt, schematic)               Present   Attempt
===================================  ========  ========
Three-sigma charge (%)               2.12      1.89
Charge sigma (%)                     0.69      0.61
Source mirror sigma (%)              0.35      0.26
Sink mirror sigma (%)                0.32      0.23
Source gm/I at 63 LSB (1/V)          11.9      8.6
Sink gm/I at 63 LSB (1/V)            15.5      11.0
Output resistance, source (MOhm)     12.9      25.8
===================================  ========  ========

The binding rows that the change can reach were run on the attempt's
schematic. Quiescent current read 15.3, 12.1 and 22.2 uA at tt, slow and
fast once the follower bench's sense copies took the same sizes. The
class-AB control overshot by at most 0.92 % and settled in at most
1.66 us, the compliance change was at most 0.14 %, the phase margin at
least 64.3 degrees and the noise 8.6 nA at tt. The cycle gave 95.5 uA
and 0.009 LSB of settling at tt, and 85.8 uA and 0.029 LSB at slow; at
fast it did not finish within 30 minutes, which is not explained. The
INL, idle and start-up rows were not run.

The attempt brings the model under 2 % at tt on the schematic but leaves
the follower's offset as the largest share. It is not taken into the
cells, because the drawn core would have to be redrawn and the cycle at
fast must first be understood.
