duira_dac output resistance and tap error at every code

* ----------------------------------------------------------------
* dac_rout.sp  DAC output resistance at every tap
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd   0     {vdd}
vrefh  refh  0     {vrefh}
vrefl  refl  0     {vrefl}
rrefh  refh  vrh   {rsrc}
rrefl  refl  vrl   {rsrc}

vc6    c6    0     0
vc5    c5    0     0
vc4    c4    0     0
vc3    c3    0     0
vc2    c2    0     0
vc1    c1    0     0
vc0    c0    0     0

* test current, AC only
itest  0     vdac  dc 0 ac 1

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xdac   vdd 0 vrh vrl c6 c5 c4 c3 c2 c1 c0 vdac en duira_dac

* ----------------------------------------------------------------
* Measure
* ----------------------------------------------------------------
.control
set num_threads=1
save vdd vdac refh refl vrh vrl vrefh#branch

* supply level of a code bit
op
if length(v(vdd)) = 0
  echo "error: no operating point"
end
let high = v(vdd)
set high = "$&high"

set code = 0
set done = 0
set bad = 0
set rmax = 0
set rcode = -1
set emax = 0
set lmax = 0

repeat 128
  let bit = 0
  while bit lt 7
    let level = $high*(floor($code/2^bit) % 2)
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end

  * tap voltage at zero load
  destroy all
  op
  if length(v(vdac)) = 0
    echo "error: no operating point at code $code"
    set bad = 1
    break
  end
  let ideal = v(refl) + $code*(v(refh) - v(refl))/128
  let err = 1000*abs(v(vdac) - ideal)
  if (v(vdac) lt v(refl) - 0.01) | (v(vdac) gt v(refh) + 0.01)
    echo "error: tap voltage out of range at code $code"
    set bad = 1
    break
  end
  if err gt $emax
    set emax = "$&err"
  end

  * against the line between the reference pins
  let line = v(vrl) + $code*(v(vrh) - v(vrl))/128
  let linerr = 1000*abs(v(vdac) - line)
  if linerr gt $lmax
    set lmax = "$&linerr"
  end
  if $code = 0
    let rstring = (v(vrh) - v(vrl))/(-vrefh#branch)/1000
    set rstring = "$&rstring"
  end

  * small-signal resistance at 1 Hz
  destroy all
  ac lin 1 1 1
  if length(v(vdac)) = 0
    echo "error: no small-signal solution at code $code"
    set bad = 1
    break
  end
  let rout = real(v(vdac))
  if (rout lt 1) | (rout gt 1e8)
    echo "error: output resistance out of range at code $code"
    set bad = 1
    break
  end
  if rout gt $rmax
    set rmax = "$&rout"
    set rcode = "$code"
  end

  let next = $code + 1
  set code = "$&next"
  set done = "$&next"
end

if ($bad = 0) & ($done = 128)
  let rmax_k = $rmax/1000
  echo "rout_max_kohm = $&rmax_k"
  echo "rout_code = $rcode"
  echo "tap_error_max_mv = $emax"
  echo "tap_line_error_max_mv = $lmax"
  echo "string_kohm = $rstring"
else
  echo "error: $done of 128 codes measured"
end
.endc

.end
