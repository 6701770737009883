duira_dac code steps into the follower input load

* ----------------------------------------------------------------
* dac_step.sp  DAC settling after code steps
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
* codes 64, 1, 64, 127, 64 with edges at 0.5, 1.5, 2.5 and 3.5 us
.param edge = 1n
.param t1 = 0.5u  t2 = 1.5u  t3 = 2.5u  t4 = 3.5u

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd   0     {vdd}
vrefh  refh  0     {vrefh}
vrefl  refl  0     {vrefl}
rrefh  refh  vrh   {rsrc}
rrefl  refl  vrl   {rsrc}

* C6 high in code 64, low in code 1, high in code 127
vc6    c6    0     pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})

* C0 high in codes 1 and 127
vc0    c0    0     pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0
+                        {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)

* C5 to C1 high in code 127 only
vc5    c5    0     pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vc4    c4    0     pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vc3    c3    0     pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vc2    c2    0     pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vc1    c1    0     pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)

* follower input
cload  vdac  0     1p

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
save vdac
tran 5n 4.5u
rusage trantime traniter tranpoints

* Each window runs from an edge to the next. Settling is the last time
* the error leaves the 0.5 mV band, and the glitch is the largest
* excursion outside the range between the old and new levels.
let edges = vector(5)
let edges[0] = 0
let edges[1] = 0.5u
let edges[2] = 1.5u
let edges[3] = 2.5u
let edges[4] = 3.5u
let stop = 4.5u

let settle = 0
let glitch = 0
let window = 1
if length(time) lt 100
  echo "error: no transient solution"
  let window = 9
else
  if vecmax(time) lt stop - 1n
    echo "error: transient stopped early"
    let window = 9
  end
end

while window lt 5
  let start = edges[window]
  if window lt 4
    let end = edges[window + 1]
  else
    let end = stop
  end
  let before = (time gt start - 20n) & (time lt start - 1n)
  let after = (time gt end - 20n) & (time lt end - 1n)
  let vbefore = mean(v(vdac)*before)/mean(before)
  let vafter = mean(v(vdac)*after)/mean(after)
  let inside = (time ge start) & (time lt end - 1n)
  let outside = abs(v(vdac) - vafter) gt 0.5m
  let tlast = vecmax(time*inside*outside) - start
  let high = vecmax(v(vdac)*inside - 10*(1 - inside))
  let low = vecmin(v(vdac)*inside + 10*(1 - inside))
  let top = (vbefore gt vafter)*vbefore + (vbefore le vafter)*vafter
  let bottom = vbefore + vafter - top
  let over = high - top
  let under = bottom - low
  let excursion = (over gt under)*over + (over le under)*under
  let excursion = (excursion gt 0)*excursion
  let step = vafter - vbefore
  echo "window $&window step $&step V settles in $&tlast s, excursion $&excursion V"
  if abs(vafter - vbefore) lt 0.1
    echo "error: step $&window too small"
    let settle = 1
    break
  end
  let settle = (tlast gt settle)*tlast + (tlast le settle)*settle
  let glitch = (excursion gt glitch)*excursion + (excursion le glitch)*glitch
  let window = window + 1
end

if window = 5
  let settle_ns = settle*1e9
  let glitch_mv = glitch*1e3
  echo "settle_ns = $&settle_ns"
  echo "glitch_mv = $&glitch_mv"
end
.endc

.end
