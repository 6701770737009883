* ----------------------------------------------------------------
* duira_follower.sp  CCII+ voltage follower, class-AB output
* ----------------------------------------------------------------

.subckt duira_follower VDD VSS Y X XS GP GN VCPO VCNO VBN VBP VCN VCP EN

* ----------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------
* 700 um2 each, the error budget's area for 0.2 mV of offset sigma; lvt
* for headroom at Y = 0.8 V
xm1    d1   Y    tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.6 ps=200.6
xm2    d2   XS   tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.6 ps=200.6
* 6 uA, six bias units
xmt    tail VBN  VSS  VSS sky130_fd_pr__nfet_01v8     w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6

* ----------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------
* local diode at one unit, so the fold sources can be long for matching
xfbn   vbf  VBN  VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=2   ad=0.58 as=0.58 pd=4.6   ps=4.6
xfbp   vbf  vbf  VDD  VDD sky130_fd_pr__pfet_01v8     w=7.5 l=6.5 ad=2.18 as=2.18 pd=15.6  ps=15.6
* 6 uA each: 3 uA to the pair, 3 uA down each output branch
xp1    d1   vbf  VDD  VDD sky130_fd_pr__pfet_01v8     w=45  l=6.5 ad=13.1 as=13.1 pd=90.6  ps=90.6
xp2    d2   vbf  VDD  VDD sky130_fd_pr__pfet_01v8     w=45  l=6.5 ad=13.1 as=13.1 pd=90.6  ps=90.6
* fold cascodes, short for a high pole at d1 and d2
xpc1   pull VCP  d1   VDD sky130_fd_pr__pfet_01v8     w=24  l=1   ad=6.96 as=6.96 pd=48.6  ps=48.6
xpc2   push VCP  d2   VDD sky130_fd_pr__pfet_01v8     w=24  l=1   ad=6.96 as=6.96 pd=48.6  ps=48.6
* branch sinks, set by the class-AB control
xns1   pull cm   VSS  VSS sky130_fd_pr__nfet_01v8     w=16  l=8   ad=4.64 as=4.64 pd=32.6  ps=32.6
xns2   push cm   VSS  VSS sky130_fd_pr__nfet_01v8     w=16  l=8   ad=4.64 as=4.64 pd=32.6  ps=32.6

* compensation, dominant pole at both first-stage outputs
* The second stage is non-inverting from push to X, so the capacitors
* return to VSS, not to X; the Miller arrangements that the plan allows
* gave less phase margin (see the design review). 7.2 pF each, as the
* class-AB control doubles the loop's gain at full scale. The series
* resistors (about 3.9 kOhm at tt) put a zero near 6 MHz, above the 1 to 2 MHz
* crossover, which lifts the phase margin from 53 to 69 degrees at fast.
xcpu   cpu  VSS  sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xrzu   push cpu  VSS sky130_fd_pr__res_high_po_1p41 l=15.675
xcpl   cpl  VSS  sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xrzl   pull cpl  VSS sky130_fd_pr__res_high_po_1p41 l=15.675

* ----------------------------------------------------------------
* Class-AB control
* ----------------------------------------------------------------
* quiescent reference: a one-fifth replica of the push driver xmpu at 1.5 uA
xpq    vq   VBP  VDD  VDD sky130_fd_pr__pfet_01v8     w=6  l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmq    vq   vq   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2 ad=1.39 as=1.39 pd=10.2 ps=10.2

* minimum selector: the common source follows the lower of push and
* pull, so the loop holds the smaller output current near its set value
* tail of six units (6 uA), so node cm sits well above the loop's
* crossover and the control settles without ringing at full scale
xts    sm   VBP  VDD  VDD sky130_fd_pr__pfet_01v8     w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xsa    VSS  push sm   VDD sky130_fd_pr__pfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsb    VSS  pull sm   VDD sky130_fd_pr__pfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsr1   cm   vq   sm   VDD sky130_fd_pr__pfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsr2   cm   vq   sm   VDD sky130_fd_pr__pfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
* A fixed one and a half units are taken from the selector's current
* before the diode, which sets the sinks at four thirds of it. A mirror
* error in the tail or the fold sources then moves the selector's split,
* and so the quiescent current, far less than with the whole reference in
* the diode.
xfix   cm   VBN  VSS  VSS sky130_fd_pr__nfet_01v8     w=3  l=2 ad=0.87 as=0.87 pd=6.6  ps=6.6
* three times the first cut's diode, to carry the selector's current
xdcm   cm   cm   VSS  VSS sky130_fd_pr__nfet_01v8     w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6

* ----------------------------------------------------------------
* Push path
* ----------------------------------------------------------------
* 24/2, 48 um2 of gate against the first cut's 120, so the push and pull nodes
* keep their second pole above the crossover at full scale
xmpu   GP   push VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
* diode as large as the output device, so the gate pole stays high
xdp    GP   GP   VDD  VDD sky130_fd_pr__pfet_01v8     w=200 l=3.75 ad=58 as=58 pd=400.6 ps=400.6

* ----------------------------------------------------------------
* Pull path
* ----------------------------------------------------------------
xmpl   pd   pull VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xdp2   pd   pd   VDD  VDD sky130_fd_pr__pfet_01v8     w=20 l=1 ad=5.8  as=5.8  pd=40.6  ps=40.6
xmp2   GN   pd   VDD  VDD sky130_fd_pr__pfet_01v8     w=20 l=1 ad=5.8  as=5.8  pd=40.6  ps=40.6
xdn    GN   GN   VSS  VSS sky130_fd_pr__nfet_01v8     w=100 l=4.5 ad=29 as=29 pd=200.6 ps=200.6

* ----------------------------------------------------------------
* Output cascode gates
* ----------------------------------------------------------------
* replicas at one fifth of the output current, diodes at five (VCPO) and
* 7.5 (VCNO) times its density, so each main device keeps a margin of Vds
xrpu   VCPO push VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2 ad=1.39 as=1.39 pd=10.2 ps=10.2
xbp    VCPO VCPO VDD  VDD sky130_fd_pr__pfet_01v8     w=8  l=3.75 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrpl   VCNO pd   VDD  VDD sky130_fd_pr__pfet_01v8     w=4  l=1 ad=1.16 as=1.16 pd=8.6  ps=8.6
xbn    VCNO VCNO VSS  VSS sky130_fd_pr__nfet_01v8     w=2.67 l=4.5 ad=0.77 as=0.77 pd=5.9 ps=5.9

* ----------------------------------------------------------------
* X-side output devices
* ----------------------------------------------------------------
* 750 um2, the error budget's area for 0.3 % copy sigma, at W/L 53 so
* that gm/I stays low and the threshold part of the copy error small
xpox   pox  GP   VDD  VDD sky130_fd_pr__pfet_01v8     w=200 l=3.75 ad=58 as=58 pd=400.6 ps=400.6
xpcx   X    VCPO pox  VDD sky130_fd_pr__pfet_01v8     w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6
* 450 um2, the error budget's area for 0.3 % copy sigma, at W/L 22 for
* the same reason
xncx   X    VCNO nox  VSS sky130_fd_pr__nfet_01v8     w=150 l=0.5 ad=43.5 as=43.5 pd=300.6 ps=300.6
xnox   nox  GN   VSS  VSS sky130_fd_pr__nfet_01v8     w=100 l=4.5 ad=29 as=29 pd=200.6 ps=200.6

* ----------------------------------------------------------------
* Standby
* ----------------------------------------------------------------
* EN low holds each gate of the second stage, the class-AB control and
* the fold sources at the rail that turns its devices off, and discharges
* the compensation capacitors through the push and pull clamps.
* d1, d2, tail, sm and the cascode sources pox, nox, poz and noz are not
* clamped, since every device on them is then off. Floating, the cascode
* sources hold their cascodes off at negative Vgs. Clamped, the cascodes
* would sit at Vgs = 0 and pass their off-current into X, RX and ELEC.
* The clamps are 0.5 um long, above the minimum, to leak less into push
* and pull when active.
xien   enb  EN   VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xiep   enb  EN   VDD  VDD sky130_fd_pr__pfet_01v8     w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched pair on push and pull
xkpu   push enb  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpl   pull enb  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkgn   GN   enb  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkcn   VCNO enb  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkcm   cm   enb  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkvq   vq   enb  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkbf   vbf  EN   VDD  VDD sky130_fd_pr__pfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkgp   GP   EN   VDD  VDD sky130_fd_pr__pfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpd   pd   EN   VDD  VDD sky130_fd_pr__pfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkcp   VCPO EN   VDD  VDD sky130_fd_pr__pfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
