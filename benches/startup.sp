startup bench: bias and drive start-up after 1 us and 1 ms supply ramps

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
* v0 = vdd gives the running operating point, v0 = 0 the ramps
.param v0    = {vdd}
.param tramp = 1u

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 pwl(0 {v0} {tramp} {vdd})
* the bias cell has its own source on the same ramp, so its current is seen alone
vddb   vddb   0 pwl(0 {v0} {tramp} {vdd})
vmids  mid    0 {vdd/2}
vrefhs refhs  0 {vrefh}
rrefh  refhs  vrefh {rsrc}
vrefls refls  0 {vrefl}
rrefl  refls  vrefl {rsrc}
vrxs   rxs    0 {vrx}
rrx    rxs    vrx {rsrc}

* code 127 with SHORT low, rising with the supply
* A non-zero code shows that the follower and its Z copies start as well
* as the bias, so a follower that stays off fails the drive figure.
rc6    vdd    c6 {rsrc}
rc5    vdd    c5 {rsrc}
rc4    vdd    c4 {rsrc}
rc3    vdd    c3 {rsrc}
rc2    vdd    c2 {rsrc}
rc1    vdd    c1 {rsrc}
rc0    vdd    c0 {rsrc}
vlow   low    0 0
rshort low    short {rsrc}

* electrode returned through 1 kOhm to mid-supply
* The 100 nF of the electrode model would integrate a millisecond of
* full-scale current out of the compliance window during the slow ramp.
velec  elec   eload 0
rel    eload  mid 1k

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
* The channel's own wiring, with the bias on its own supply.
xcore  vdd vddb 0 vrefh vrefl vrx mid elec c6 c5 c4 c3 c2 c1 c0 short x x en duira_core

.save i(vddb) v(vdd) i(velec)

.control
set num_threads=1
* running bias current at full supply
op
let irun = -i(vddb)
let irunua = irun*1e6
let idrive = i(velec)
let idriveua = idrive*1e6
echo "irun_ua = $&irunua"
echo "idrive_ua = $&idriveua"
echo "irun $&irun" > startup_run.txt
echo "idrive $&idrive" >> startup_run.txt

alterparam v0 = 0
alterparam tramp = 1u
reset
tran 20n 40u 0 100n
wrdata startup_1u i(vddb) v(vdd) i(velec)

alterparam tramp = 1m
reset
tran 100n 1.04m 0 1u
wrdata startup_1m i(vddb) v(vdd) i(velec)
rusage time
.endc
.end
