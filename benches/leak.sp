leak bench: electrode current in standby with SHORT open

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
.param tramp = 1u

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
* supply ramp with EN low, code 64 and SHORT low
vdd    vdd    0 pwl(0 0 {tramp} {vdd})
vmids  mid    0 {vdd/2}
* the supply's set value, to check that the window lies after the ramp
vnom   nom    0 {vdd}
vrefhs refhs  0 {vrefh}
rrefh  refhs  vrefh {rsrc}
vrefls refls  0 {vrefl}
rrefl  refls  vrefl {rsrc}
vrxs   rxs    0 {vrx}
rrx    rxs    vrx {rsrc}
vlow   low    0 0
rc6    vdd    c6 {rsrc}
rc5    low    c5 {rsrc}
rc4    low    c4 {rsrc}
rc3    low    c3 {rsrc}
rc2    low    c2 {rsrc}
rc1    low    c1 {rsrc}
rc0    low    c0 {rsrc}
rshort low    short {rsrc}
ren    low    en {rsrc}

* electrode held 0.5 V from either rail through the electrode's 1 kOhm,
* rising with the supply
vell   ells   0 pwl(0 0 {tramp} 0.5)
rell   ells   ell 1k
velh   elhs   0 pwl(0 0 {tramp} {vdd-0.5})
relh   elhs   elh 1k

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xlo    vdd 0 vrefh vrefl vrx mid ell c6 c5 c4 c3 c2 c1 c0 short en duira_channel
xhi    vdd 0 vrefh vrefl vrx mid elh c6 c5 c4 c3 c2 c1 c0 short en duira_channel

.save v(vdd) v(nom) v(en) i(vell) i(velh)

.control
set num_threads=1
tran 20n 40u 0 200n

* the last 20 us, long after the ramp
meas tran vddm min v(vdd) from=20u to=40u
meas tran vnm  avg v(nom) from=20u to=40u
meas tran enm  max v(en) from=20u to=40u
meas tran ilo  avg i(vell) from=20u to=40u
meas tran ihi  avg i(velh) from=20u to=40u
let low_na = abs(ilo)*1e9
let high_na = abs(ihi)*1e9
let leak_na = (low_na gt high_na)*low_na + (low_na le high_na)*high_na
if (vddm lt 0.99*vnm) | (enm gt 0.1)
  echo "error: supply not up or EN not low in the window"
  let leak_na = 1e6
end
echo "leak_low_na = $&low_na"
echo "leak_high_na = $&high_na"
echo "leak_na = $&leak_na"
.endc
.end
