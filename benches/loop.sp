loop bench: follower loop gain by double injection at codes 1, 64 and 127

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_channel.sp

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param vac  = 0
.param iac  = 0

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

* code 64 to start with; C5..C1 move together
vc6    c6     0 {vdd}
vclow  clow   0 0
vc0    c0     0 0
vshort short  0 0

* electrode returned through 1 kOhm to mid-supply
ve     ebs    0 {vdd/2}
vam    ves    ebs 0
re     elec   ves 1k

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
* The channel's own wiring, with the probe between X and XS.
xcore  vdd vdd 0 vrefh vrefl vrx vmid elec c6 clow clow clow clow clow c0 short x xs en duira_core

* probe: XS returns to X through the injection source
vinj   xs     x  dc 0 ac {vac}
iinj   0      xs dc 0 ac {iac}

.control
set num_threads=1
op
let vddv = v(vdd)
let lsbv = (v(vrefh)-v(vrefl))/128/2460
set vddtext = "$&vddv"
set lsbtext = "$&lsbv"
foreach code 64 127 1
  * code levels: 1 = C0 alone, 64 = C6 alone, 127 = all
  if $code = 64
    alter vc6 dc = $vddtext
    alter vclow dc = 0
    alter vc0 dc = 0
  end
  if $code = 127
    alter vc6 dc = $vddtext
    alter vclow dc = $vddtext
    alter vc0 dc = $vddtext
  end
  if $code = 1
    alter vc6 dc = 0
    alter vclow dc = 0
    alter vc0 dc = $vddtext
  end
  let vsource = $vddtext/2 - ($code - 64) * $lsbtext * 1k
  alter ve dc = $&vsource

  * operating Z current against the X resistor current
  op
  let iz = i(vam)
  let irx = i(vrxs)
  if $code = 64
    let ratio = 1
    if abs(iz - irx) > 0.05e-6
      let ratio = 2
    end
  else
    let ratio = iz/irx
  end
  echo "code $code: iz = $&iz irx = $&irx elec = $&v(elec)"
  if abs(ratio - 1) > 0.01
    echo "Z current off its expected value by more than 1 %"
    quit 1
  end

  * voltage, then current injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1k 1g
  let tv = -v(x)/v(xs)
  set tvplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1k 1g
  let ia = i(vinj)
  let ti = ia/(1-ia)
  let tv = {$tvplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let loop_db = tdb[0]

  * Phase margin at every 0 dB crossing, the worst kept, since a loop
  * that crosses 0 dB more than once is judged at its worst crossing.
  * Gain margin at every -180 degree crossing below the last 0 dB one.
  let f = frequency
  let npts = length(tdb)
  let pm = 1000
  let fcm = -1
  let crossings = 0
  let k = 1
  while k < npts
    if (tdb[k-1] ge 0 and tdb[k] lt 0) or (tdb[k-1] lt 0 and tdb[k] ge 0)
      let share = tdb[k-1]/(tdb[k-1] - tdb[k])
      let phk = tph[k-1] + share*(tph[k] - tph[k-1])
      let pmk = 180 + phk
      let crossings = crossings + 1
      if pmk lt pm
        let pm = pmk
        let fcm = real(f[k-1] + share*(f[k] - f[k-1]))/1e6
      end
    end
    let k = k + 1
  end
  if crossings = 0
    echo "code $code: the loop gain never crosses 0 dB"
    quit 1
  end
  let gm = 1000
  let k = 1
  while k < npts
    if (tph[k-1] gt -180 and tph[k] le -180) or (tph[k-1] le -180 and tph[k] gt -180)
      let share = (tph[k-1] + 180)/(tph[k-1] - tph[k])
      let gmk = -(tdb[k-1] + share*(tdb[k] - tdb[k-1]))
      if gmk lt gm
        let gm = gmk
      end
    end
    let k = k + 1
  end
  echo "code $code: loop_db = $&loop_db fc_mhz = $&fcm crossings = $&crossings"
  if gm lt 1000
    echo "code $code: gain margin $&gm dB"
  else
    echo "code $code: no -180 degree crossing up to 1 GHz"
  end
  echo "pm_deg = $&pm"
  alter iinj acmag = 0
end
.endc
.end
