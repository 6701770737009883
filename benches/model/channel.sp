model channel: full-scale current of the whole channel at codes 1 and 127 across the window

* ----------------------------------------------------------------
* channel.sp  transistor reference of the model's full scale
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/duira_channel.sp

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.csparam ilsb = {(vrefh-vrefl)/128/2460}
.csparam vhigh = {vdd}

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

* code 127 to start with; C5..C1 move together
vc6    c6     0 {vdd}
vclow  clow   0 {vdd}
vc0    c0     0 {vdd}
vshort short  0 0

* electrode returned through 1 kOhm, offset by the expected drop so
* that ELEC sits near each level
ve     ebs    0 {vdd/2}
vam    ves    ebs 0
re     elec   ves 1k

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xch    vdd 0 vrefh vrefl vrx vmid elec c6 clow clow clow clow clow c0 short en duira_channel

.control
set num_threads=1
let levels = vector(2)
let levels[0] = 0.5
let levels[1] = vhigh - 0.5

* ----------------------------------------------------------------
* Full scale with ELEC at 0.5 V and VDD - 0.5 V
* ----------------------------------------------------------------
foreach code 127 1
  if $code = 1
    alter vc6 dc = 0
    alter vclow dc = 0
  end
  foreach point 0 1
    let target = const.levels[$point]
    let vsource = target - ($code - 64)*ilsb*1k
    alter ve dc = $&vsource
    op
    let iz_{$code}_{$point} = i(vam)
    let irx_{$code}_{$point} = i(vrxs)
    let velec_{$code}_{$point} = v(elec)
    print iz_{$code}_{$point} irx_{$code}_{$point} velec_{$code}_{$point}
  end
end
rusage time
.endc
.end
