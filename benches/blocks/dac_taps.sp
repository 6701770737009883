duira_dac tap error at every code against the endpoint line

* ----------------------------------------------------------------
* dac_taps.sp  DAC tap error over the codes, in LSB
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd   0     {vdd}
vrefh  refh  0     {vrefh}
vrefl  refl  0     {vrefl}
rrefh  refh  vrh   {rsrc}
rrefl  refl  vrl   {rsrc}

* code bits from one swept code voltage
vcode  code  0     0
bc0    c0    0     v = {vdd}*(floor(v(code)/1)  - 2*floor(v(code)/2))
bc1    c1    0     v = {vdd}*(floor(v(code)/2)  - 2*floor(v(code)/4))
bc2    c2    0     v = {vdd}*(floor(v(code)/4)  - 2*floor(v(code)/8))
bc3    c3    0     v = {vdd}*(floor(v(code)/8)  - 2*floor(v(code)/16))
bc4    c4    0     v = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
bc5    c5    0     v = {vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
bc6    c6    0     v = {vdd}*(floor(v(code)/64) - 2*floor(v(code)/128))

* enabled, through the bench impedance
ren    vdd   en    {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xdac   vdd 0 vrh vrl c6 c5 c4 c3 c2 c1 c0 vdac en duira_dac

* ----------------------------------------------------------------
* Measure
* ----------------------------------------------------------------
.control
set num_threads=1
save vdac refh refl vrh vrl xdac.rtop xdac.rbot

* every code, at the middle of its step so that floor() is exact
dc vcode 0.5 127.5 1
if length(v(vdac)) ne 128
  echo "error: the sweep stopped at $&length(v(vdac)) codes"
  quit 1
end
let code = vector(128)
let lsb = (v(refh)[0] - v(refl)[0])/128
let taps = v(vdac)

* a stuck or shorted output would fit its own flat line, so it stops here
if (vecmin(taps) lt v(refl)[0] - 0.01) | (vecmax(taps) gt v(refh)[0] + 0.01)
  echo "error: tap voltage out of range"
  quit 1
end
if vecmin(taps[1,127] - taps[0,126]) le 0
  echo "error: the taps do not rise with the code"
  quit 1
end

* endpoint fit over codes 0 to 127, which takes out the end switches' drop
let step = (taps[127] - taps[0])/127
let fit = abs(taps - taps[0] - code*step)/lsb
let tap_err_lsb = vecmax(fit)
let gain_pct = 100*(step/lsb - 1)
if abs(gain_pct) gt 5
  echo "error: the taps span $&gain_pct % off the references"
  quit 1
end

* against the line between the string's ends, and between the reference pins
let ends = v(xdac.rbot) + code*(v(xdac.rtop) - v(xdac.rbot))/128
let string_err_lsb = vecmax(abs(taps - ends))/lsb
let pins = v(vrl) + code*(v(vrh) - v(vrl))/128
let pin_err_lsb = vecmax(abs(taps - pins))/lsb
echo "tap_err_lsb = $&tap_err_lsb"
echo "string_err_lsb = $&string_err_lsb"
echo "pin_err_lsb = $&pin_err_lsb"
echo "gain_pct = $&gain_pct"
.endc

.end
