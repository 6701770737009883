duira_dac middle tap and end switches at codes 64, 1 and 127

* ----------------------------------------------------------------
* dac_mid.sp  middle tap offset and string end switches
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
* codes 64, 1 and 127, each held 2 us
.param edge = 1n
.param t1 = 2u  t2 = 4u

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd   0     {vdd}
vrefh  refh  0     {vrefh}
vrefl  refl  0     {vrefl}
rrefh  refh  vrh   {rsrc}
rrefl  refl  vrl   {rsrc}

* C6 high in codes 64 and 127, C5 to C1 high in code 127, C0 in 1 and 127
vc6    c6s   0     pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
vc0    c0s   0     pwl(0 0 {t1} 0 {t1+edge} {vdd})
vcm    cms   0     pwl(0 0 {t2} 0 {t2+edge} {vdd})
rc6    c6s   c6    {rsrc}
rc5    cms   c5    {rsrc}
rc4    cms   c4    {rsrc}
rc3    cms   c3    {rsrc}
rc2    cms   c2    {rsrc}
rc1    cms   c1    {rsrc}
rc0    c0s   c0    {rsrc}

* follower input
cload  vdac  0     1p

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
save vdac refh refl vrh vrl xdac.rtop xdac.rbot vrefh#branch
tran 10n 6u

* each code over the last microsecond of its step
meas tran v64  avg v(vdac) from=1u to=2u
meas tran v1   avg v(vdac) from=3u to=4u
meas tran v127 avg v(vdac) from=5u to=6u
meas tran vtop avg v(xdac.rtop) from=1u to=2u
meas tran vbot avg v(xdac.rbot) from=1u to=2u
meas tran vhi  avg v(vrh) from=1u to=2u
meas tran vlo  avg v(vrl) from=1u to=2u
meas tran istr avg vrefh#branch from=1u to=2u
meas tran vsh  avg v(refh) from=1u to=2u
meas tran vsl  avg v(refl) from=1u to=2u

* mid-tap offset against the bench's references, signed
let middle = (vsh + vsl)/2
let offset_uv = (v64 - middle)*1e6
let offset_abs_uv = abs(offset_uv)

* each end switch from its drop and the string current
let current = -istr
let rtop_ohm = (vhi - vtop)/current
let rbot_ohm = (vbot - vlo)/current

* gain error of each phase against the ideal 63 LSB swing
let ideal = 63*(vsh - vsl)/128
let anodic_pct = 100*((v127 - v64)/ideal - 1)
let cathodic_pct = 100*((v64 - v1)/ideal - 1)
let phase_diff_pct = anodic_pct - cathodic_pct

echo "offset_uv = $&offset_uv"
echo "offset_abs_uv = $&offset_abs_uv"
echo "rtop_ohm = $&rtop_ohm"
echo "rbot_ohm = $&rbot_ohm"
echo "anodic_pct = $&anodic_pct"
echo "cathodic_pct = $&cathodic_pct"
echo "phase_diff_pct = $&phase_diff_pct"
.endc

.end
