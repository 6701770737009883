noise bench: output current noise at codes 1 and 127, estimated from .noise

* ----------------------------------------------------------------
* noise.sp  output current noise at codes 1 and 127
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_channel.sp


* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 {vdd}
vmids  vmid   0 {vdd/2}
vrefhs refhs  0 {vrefh} ac 1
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

* electrode returned through 1 kOhm to mid-supply
ve     ebs    0 {vdd/2}
vam    ves    ebs 0
* noiseless, so that only the channel's noise reaches the output
re     elec   ves 1k noisy=0

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xch    vdd 0 vrefh vrefl vrx vmid elec c6 clow clow clow clow clow c0 short en duira_channel

.control
set num_threads=1
op
let vddv = v(vdd)
let lsbv = (v(vrefh)-v(vrefl))/128/2460
set vddtext = "$&vddv"
set lsbtext = "$&lsbv"
foreach code 127 1
  if $code = 1
    alter vc6 dc = 0
    alter vclow dc = 0
  end
  let vsource = $vddtext/2 - ($code - 64) * $lsbtext * 1k
  alter ve dc = $&vsource

  * operating Z current against the X resistor current
  op
  let iz = i(vam)
  let irx = i(vrxs)
  let ratio = iz/irx
  echo "code $code: iz = $&iz irx = $&irx elec = $&v(elec)"
  if abs(ratio - 1) > 0.01
    echo "Z current off its expected value by more than 1 %"
    quit 1
  end

  * one point a summary keeps each device's integrated share
  noise v(elec,ves) vrefhs dec 20 100 100k 1
  let inoise = onoise_total/1k*1e9

  * Every device's share goes to a file, from which the post adds up
  * the string, the bias resistor and RX by block, since Magic numbers
  * the drawn resistors. The kit's width-specific res_high_po cells wrap
  * the generic model, whose resistors make thermal noise, so they need
  * no bench generators. The post stops if any of the three is silent.
  print all > noise_parts_c$code

  echo "noise_na = $&inoise"

  * output noise density, from the plot before the totals
  setplot previous
  wrdata noise_c$code onoise_spectrum
end
.endc
.end
