model taps: DAC string taps, RX and shorting switch

* ----------------------------------------------------------------
* taps.sp  DAC taps, RX and switch resistance
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param ilsb = {(vrefh-vrefl)/128/2460}
.csparam vhigh = {vdd}

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 {vdd}
vrefhs refhs  0 {vrefh} ac 1
rrefh  refhs  vrefh {rsrc}
vrefls refls  0 {vrefl}
rrefl  refls  vrefl {rsrc}
vrxs   rxs    0 {vrx}

* DAC parked at code 64; the taps are read on the string
vc6    c6     0 {vdd}
vclow  clow   0 0
vc0    c0     0 0

* RX alone, full-scale drop either way
vrxp   rxp    0 {vrx + 63*ilsb*2460}
vrxn   rxn    0 {vrx - 63*ilsb*2460}

* switch closed, ELEC 100 mV either side of VMID
vmid   mid    0 {vdd/2}
vsp    sp     0 {vdd/2 + 0.1}
vsn    sn     0 {vdd/2 - 0.1}

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xdac   vdd 0 vrefh vrefl c6 clow clow clow clow clow c0 vdac en duira_dac

xrxp   rxp    rxpm   0 duira_rx
virp   rxpm   rxs    0
xrxn   rxn    rxnm   0 duira_rx
virn   rxnm   rxs    0

xswp   vdd 0 vdd sp mid duira_short
xswn   vdd 0 vdd sn mid duira_short

.control
set num_threads=1
op
let tap_0 = v(vrefl)
let tap_128 = v(vrefh)
print tap_0 tap_128
let k = 1
while k < 128
  let tap_{$&k} = v(xdac.t{$&k})
  print tap_{$&k}
  let k = k + 1
end
let rx_source = (v(rxp) - v(rxs)) / i(virp)
let rx_sink = (v(rxn) - v(rxs)) / i(virn)
let rsw = 0.2 / (i(vsn) - i(vsp))
print rx_source rx_sink rsw

* ----------------------------------------------------------------
* Noise at the DAC output, codes 127 and 1
* ----------------------------------------------------------------
if @NOISE@
  alter vclow dc = $&vhigh
  alter vc0 dc = $&vhigh
  foreach code 127 1
    if $code = 1
      alter vc6 dc = 0
      alter vclow dc = 0
      alter vc0 dc = $&vhigh
    end
    noise v(vdac) vrefhs dec 10 100 100k 1
    let dac_{$code} = onoise_total
    print dac_{$code}
  end
end
.endc
.end
