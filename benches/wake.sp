wake bench: drive current after EN rises, codes 1 and 127

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_channel.sp

* ----------------------------------------------------------------
* Options
* ----------------------------------------------------------------
* KLU with a pivot threshold of 0.1: at its 0.001 the sleeping
* channel can stall it (note on the cycle with EN, section 4)
.options method=gear klu pivrel=0.1

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
* v0 = en0 = vdd gives the running operating point; v0 = en0 = 0 the
* power-up in standby, two wakes and a sleep between them
.param v0      = {vdd}
.param en0     = {vdd}
.param tramp   = 1u
.param twake   = 5u
.param tsleep  = 30u
.param trewake = 40u
.param tedge   = 5n

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 pwl(0 {v0} {tramp} {vdd})
vmids  mid    0 {vdd/2}
vens   ens    0 pwl(0 {en0} {twake} {en0} {twake+tedge} {vdd} {tsleep} {vdd} {tsleep+tedge} {en0}
+                   {trewake} {en0} {trewake+tedge} {vdd})
ren    ens    en {rsrc}
vlow   low    0 0

* code 1, with its own references
vrefh1 refh1  0 {vrefh}
rrefh1 refh1  vrefh1 {rsrc}
vrefl1 refl1  0 {vrefl}
rrefl1 refl1  vrefl1 {rsrc}
vrx1   rx1    0 {vrx}
rrx1   rx1    vrx1 {rsrc}
rc6l   low    c6l {rsrc}
rc5l   low    c5l {rsrc}
rc4l   low    c4l {rsrc}
rc3l   low    c3l {rsrc}
rc2l   low    c2l {rsrc}
rc1l   low    c1l {rsrc}
rc0l   vdd    c0l {rsrc}
rshl   low    shortl {rsrc}

* code 127, with its own references
vrefh2 refh2  0 {vrefh}
rrefh2 refh2  vrefh2 {rsrc}
vrefl2 refl2  0 {vrefl}
rrefl2 refl2  vrefl2 {rsrc}
vrx2   rx2    0 {vrx}
rrx2   rx2    vrx2 {rsrc}
rc6h   vdd    c6h {rsrc}
rc5h   vdd    c5h {rsrc}
rc4h   vdd    c4h {rsrc}
rc3h   vdd    c3h {rsrc}
rc2h   vdd    c2h {rsrc}
rc1h   vdd    c1h {rsrc}
rc0h   vdd    c0h {rsrc}
rshh   low    shorth {rsrc}

* electrodes returned through 1 kOhm to mid-supply
* Without the 100 nF of the electrode model the drive current is steady,
* so the running operating point is a fair reference for 25 us of wake.
velecl elecl  eloadl 0
rell   eloadl mid 1k
velech elech  eloadh 0
relh   eloadh mid 1k

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xl     vdd 0 vrefh1 vrefl1 vrx1 mid elecl c6l c5l c4l c3l c2l c1l c0l shortl en duira_channel
xh     vdd 0 vrefh2 vrefl2 vrx2 mid elech c6h c5h c4h c3h c2h c1h c0h shorth en duira_channel

.save v(en) i(velecl) i(velech)

.control
set num_threads=1
* running drive currents with EN high
op
let ilow = i(velecl)
let ihigh = i(velech)
let ilowua = ilow*1e6
let ihighua = ihigh*1e6
echo "idrive1_ua = $&ilowua"
echo "idrive127_ua = $&ihighua"
echo "idrive1 $&ilow" > wake_run.txt
echo "idrive127 $&ihigh" >> wake_run.txt

* power-up in standby, wake, sleep and wake again
alterparam v0 = 0
alterparam en0 = 0
reset
tran 20n 65u 0 100n
wrdata wake.txt v(en) i(velecl) i(velech)
rusage time
.endc
.end
