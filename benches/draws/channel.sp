whole-channel draw: X and ELEC currents of one channel under mismatch at DC

* ----------------------------------------------------------------
* channel.sp  one mismatch draw of the whole channel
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
.csparam vhigh = {vdd}

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 {vdd}
vmids  mid    0 {vdd/2}
vrefhs refhs  0 {vrefh}
rrefh  refhs  vrefh {rsrc}
vrefls refls  0 {vrefl}
rrefl  refls  vrefl {rsrc}

* X current read at VRX, the only load of that pin
vrxs   rxs    0 {vrx}
vix    rxs    rxm 0
rrx    rxm    vrx {rsrc}

* code 1 to start with; C5..C1 move together
vc6    c6     0 0
vclow  clow   0 0
vc0    c0     0 {vdd}
vshort short  0 0

* ELEC held at mid-supply
vel    elec   mid 0

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
* One channel a deck: four in one deck took 3.4 times as long a draw,
* since every operating point goes through gmin stepping.
xch    vdd 0 vrefh vrefl vrx mid elec c6 clow clow clow clow clow c0 short en duira_channel

.control
set num_threads=1
foreach code 1 64 127
  if $code = 64
    alter vc6 dc = $&vhigh
    alter vc0 dc = 0
  end
  if $code = 127
    alter vclow dc = $&vhigh
    alter vc0 dc = $&vhigh
  end
  op
  let vx_{$code} = v(xch.x)
  let vy_{$code} = v(xch.xcore.vdac)
  let ix_{$code} = -i(vix)
  let iz_{$code} = i(vel)
  print vx_{$code} vy_{$code} ix_{$code} iz_{$code}
end
rusage time
.endc
.end
