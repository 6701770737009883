idle bench: quiescent power from VDD at code 64

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_channel.sp

* ----------------------------------------------------------------
* Options
* ----------------------------------------------------------------
.options method=gear

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 {vdd}
vmids  mid    0 {vdd/2}
vrefhs refhs  0 {vrefh}
rrefh  refhs  vrefh {rsrc}
vrefls refls  0 {vrefl}
rrefl  refls  vrefl {rsrc}
vrxs   rxs    0 {vrx}
rrx    rxs    vrx {rsrc}

* code 64 and SHORT asserted, as the sequencer holds them in idle
vhigh  high   0 {vdd}
rc6    high   c6 {rsrc}
rshort high   short {rsrc}
vlow   low    0 0
rc5    low    c5 {rsrc}
rc4    low    c4 {rsrc}
rc3    low    c3 {rsrc}
rc2    low    c2 {rsrc}
rc1    low    c1 {rsrc}
rc0    low    c0 {rsrc}

* electrode model
rel    elec   eint 1k
cel    eint   mid 100n
rleak  eint   mid 1meg
.ic v(eint)={vdd/2}

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xch    vdd 0 vrefh vrefl vrx mid elec c6 c5 c4 c3 c2 c1 c0 short en duira_channel

.save i(vdd) v(vdd)

.control
set num_threads=1
tran 10n 20u
* a transient, because a failed operating point would pass silently
meas tran idd avg i(vdd) from=10u to=20u
meas tran vddm avg v(vdd) from=10u to=20u
let power = -idd*vddm*1e6
echo "power_uw = $&power"
.endc
.end
