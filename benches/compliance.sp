compliance bench: full-scale current as the electrode moves across its window

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_channel.sp

* ----------------------------------------------------------------
* Options
* ----------------------------------------------------------------
.options method=gear

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
* 25 electrode levels of 50 mV from 0.35 V, each held for tlevel, first
* at code 1 and then, after tcode for the code change, at code 127
.param tlevel = 1u
.param tedge  = 10n
.param tcode  = 4u
.param tsweep = {tcode + 25*tlevel}

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 {vdd}
vmids  vmid   0 {vdd/2}
vrefhs refhs  0 {vrefh}
rrefh  refhs  vrefh {rsrc}
vrefls refls  0 {vrefl}
rrefl  refls  vrefl {rsrc}
vrxs   rxs    0 {vrx}
rrx    rxs    vrx {rsrc}

* code 1, then code 127 from tsweep; C6 and C5..C1 move together
vc6    c6     0 pulse(0 {vdd} {tsweep} {tedge} {tedge} {2*tsweep} {4*tsweep})
vclow  clow   0 pulse(0 {vdd} {tsweep} {tedge} {tedge} {2*tsweep} {4*tsweep})
vc0    c0     0 {vdd}
vshort short  0 0

* electrode returned through 1 kOhm to the staircase
* Every DC operating point restarts from nothing under the simulator's
* HSPICE mode and needs gmin stepping, so the levels are walked in one
* transient that carries each solution to the next.
ve     ebs    0 pwl(0 0.35 {tcode} 0.35
+                    {tcode+1*tlevel}  0.35 {tcode+1*tlevel+tedge}  0.40
+                    {tcode+2*tlevel}  0.40 {tcode+2*tlevel+tedge}  0.45
+                    {tcode+3*tlevel}  0.45 {tcode+3*tlevel+tedge}  0.50
+                    {tcode+4*tlevel}  0.50 {tcode+4*tlevel+tedge}  0.55
+                    {tcode+5*tlevel}  0.55 {tcode+5*tlevel+tedge}  0.60
+                    {tcode+6*tlevel}  0.60 {tcode+6*tlevel+tedge}  0.65
+                    {tcode+7*tlevel}  0.65 {tcode+7*tlevel+tedge}  0.70
+                    {tcode+8*tlevel}  0.70 {tcode+8*tlevel+tedge}  0.75
+                    {tcode+9*tlevel}  0.75 {tcode+9*tlevel+tedge}  0.80
+                    {tcode+10*tlevel} 0.80 {tcode+10*tlevel+tedge} 0.85
+                    {tcode+11*tlevel} 0.85 {tcode+11*tlevel+tedge} 0.90
+                    {tcode+12*tlevel} 0.90 {tcode+12*tlevel+tedge} 0.95
+                    {tcode+13*tlevel} 0.95 {tcode+13*tlevel+tedge} 1.00
+                    {tcode+14*tlevel} 1.00 {tcode+14*tlevel+tedge} 1.05
+                    {tcode+15*tlevel} 1.05 {tcode+15*tlevel+tedge} 1.10
+                    {tcode+16*tlevel} 1.10 {tcode+16*tlevel+tedge} 1.15
+                    {tcode+17*tlevel} 1.15 {tcode+17*tlevel+tedge} 1.20
+                    {tcode+18*tlevel} 1.20 {tcode+18*tlevel+tedge} 1.25
+                    {tcode+19*tlevel} 1.25 {tcode+19*tlevel+tedge} 1.30
+                    {tcode+20*tlevel} 1.30 {tcode+20*tlevel+tedge} 1.35
+                    {tcode+21*tlevel} 1.35 {tcode+21*tlevel+tedge} 1.40
+                    {tcode+22*tlevel} 1.40 {tcode+22*tlevel+tedge} 1.45
+                    {tcode+23*tlevel} 1.45 {tcode+23*tlevel+tedge} 1.50
+                    {tcode+24*tlevel} 1.50 {tcode+24*tlevel+tedge} 1.55
+                    {tsweep-tedge}    1.55 {tsweep}                0.35 r=0)
vam    ves    ebs 0
re     elec   ves 1k

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xch    vdd 0 vrefh vrefl vrx vmid elec c6 clow clow clow clow clow c0 short en duira_channel

.save v(elec) i(vam) i(vrxs)

.control
set num_threads=1
tran 10n 58u 0 100n
wrdata compliance.txt v(elec) i(vam) i(vrxs)
rusage time
.endc
.end
