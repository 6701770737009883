model electrode: full-scale phase currents of the whole channel into the electrode load

* ----------------------------------------------------------------
* electrode.sp  channel phase currents into the electrode model
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/duira_channel.sp

* ----------------------------------------------------------------
* Options
* ----------------------------------------------------------------
* KLU stalls on this deck after the first code edge under the model
* bench's HSPICE mode, so it keeps the default solver.
.options method=gear

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param tedge  = 5n
.param trest  = 5u
.param tphase = 100u
.param tgap   = 20u
.param tstop  = {trest + 2*tphase + tgap}
.csparam tcathodic = {trest + tphase}
.csparam tanodic   = {trest + 2*tphase + tgap}
.csparam span      = 50u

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

* code 64, then code 1, the gap at 64 and code 127, as the sequencer
* sets them; C5..C1 move together
vc6s   c6s    0 pwl(0 {vdd} {trest} {vdd} {trest+tedge} 0 {trest+tphase} 0 {trest+tphase+tedge} {vdd})
rc6    c6s    c6 {rsrc}
vclows clows  0 pwl(0 0 {trest+tphase+tgap} 0 {trest+tphase+tgap+tedge} {vdd})
rclow  clows  clow {rsrc}
vc0s   c0s    0 pwl(0 0 {trest} 0 {trest+tedge} {vdd} {trest+tphase} {vdd} {trest+tphase+tedge} 0
+                   {trest+tphase+tgap} 0 {trest+tphase+tgap+tedge} {vdd})
rc0    c0s    c0 {rsrc}
vshs   shs    0 pwl(0 {vdd} {trest} {vdd} {trest+tedge} 0)
rsh    shs    short {rsrc}

* electrode model, returned to mid-supply
velec  elec   eload 0
rel    eload  eint 1k
cel    eint   mid 100n
rleak  eint   mid 1meg
.ic v(eint)={vdd/2}
vmidm  vmid   mid 0

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xch    vdd 0 vrefh vrefl vrx vmid elec c6 clow clow clow clow clow c0 short en duira_channel

.save i(velec) v(elec)

.control
set num_threads=1
tran 20n $&tanodic 0 400n

* ----------------------------------------------------------------
* Means over the last 50 us of each phase
* ----------------------------------------------------------------
let from = tcathodic - span
meas tran iload_1 avg i(velec) from=$&from to=$&tcathodic
meas tran vload_1 avg v(elec) from=$&from to=$&tcathodic
let from = tanodic - span
meas tran iload_127 avg i(velec) from=$&from to=$&tanodic
meas tran vload_127 avg v(elec) from=$&from to=$&tanodic
print iload_1 vload_1 iload_127 vload_127
rusage time
.endc
.end
