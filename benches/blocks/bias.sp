duira_bias block bench
* ----------------------------------------------------------------
* bias.sp  unit currents, supply current and start-up of the bias
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Options
* ----------------------------------------------------------------
* Gear integration, because the trapezoidal rule leaves an undamped
* error of some percent in the unit currents after the ramp's corner.
.option method=gear

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param tfast  = 1u
.param tslow  = 1m

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
* The loads have their own supplies, so idd holds the cell alone.
vdd    vdd    0 {vdd}
vdl    vdl    0 {vdd}
vmid   mid    0 {vdd/2}

vddf   vddf   0 pwl(0 0 {tfast} {vdd})
vdlf   vdlf   0 pwl(0 0 {tfast} {vdd})
vmidf  midf   0 pwl(0 0 {tfast} {vdd/2})

vdds   vdds   0 pwl(0 0 {tslow} {vdd})
vdls   vdls   0 pwl(0 0 {tslow} {vdd})
vmids  mids   0 pwl(0 0 {tslow} {vdd/2})

* enabled with each supply, through the bench impedance
ren    vdd    en   {rsrc}
renf   vddf   enf  {rsrc}
rens   vdds   ens  {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xbias  vdd    0 vbn  vbp  vcn  vcp  en   duira_bias
xbiasf vddf   0 vbnf vbpf vcnf vcpf enf  duira_bias
xbiass vdds   0 vbns vbps vcns vcps ens  duira_bias

* ----------------------------------------------------------------
* Unit loads
* ----------------------------------------------------------------
* operating point
vn1    mid    dn1  0
vn2    mid    dn2  0
vp1    cp1    mid  0
vp2    cp2    mid  0
xn1c   dn1 vcn  sn1 0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1    sn1 vbn  0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2c   dn2 vcn  sn2 0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2    sn2 vbn  0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1c   cp1 vcp  sp1 vdl sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1    sp1 vbp  vdl vdl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2c   cp2 vcp  sp2 vdl sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2    sp2 vbp  vdl vdl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 us ramp
vnf    midf   dnf  0
vpf    cpf    midf 0
xnfc   dnf vcnf snf 0    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf    snf vbnf 0   0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfc   cpf vcpf spf vdlf sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf    spf vbpf vdlf vdlf sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 ms ramp
vns    mids   dns  0
vps    cps    mids 0
xnsc   dns vcns sns 0    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns    sns vbns 0   0    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsc   cps vcps sps vdls sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps    sps vbps vdls vdls sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------
* Measure
* ----------------------------------------------------------------
.control
set num_threads=1
save i(vn1) i(vn2) i(vp1) i(vp2) i(vdd) i(vnf) i(vpf) i(vns) i(vps)

* running value
op
let in     = (i(vn1) + i(vn2)) / 2
let ip     = (i(vp1) + i(vp2)) / 2
let idd    = -i(vdd)
let ides   = 1e-6
set irun_n = "$&in"
set irun_p = "$&ip"
set idd_ua = "$&idd"

* A zero-current or runaway operating point is no reference for the ramps.
if (in < 0.5 * ides) | (in > 2 * ides) | (ip < 0.5 * ides) | (ip > 2 * ides)
  echo "error: operating point far from the design current, $&in A and $&ip A"
  let bias_not_running = no_such_vector
  quit 1
end

* ramps
tran 20n 1.2m 0 20n
let tlimit = 1.1e-3

* 1 us ramp
let outn  = abs(i(vnf) - $irun_n) gt 0.05 * $irun_n
let outp  = abs(i(vpf) - $irun_p) gt 0.05 * $irun_p
let tlast = vecmax(((outn + outp) gt 0) * time)
if tlast > tlimit
  echo "error: 1 us ramp does not reach the running current"
  let start_1us_not_reached = no_such_vector
  quit 1
end
let start_1us_us = (tlast - 0.9e-6) * 1e6
if start_1us_us < 0
  let start_1us_us = 0
end

* 1 ms ramp
let outn  = abs(i(vns) - $irun_n) gt 0.05 * $irun_n
let outp  = abs(i(vps) - $irun_p) gt 0.05 * $irun_p
let tlast = vecmax(((outn + outp) gt 0) * time)
if tlast > tlimit
  echo "error: 1 ms ramp does not reach the running current"
  let start_1ms_not_reached = no_such_vector
  quit 1
end
let start_1ms_us = (tlast - 0.9e-3) * 1e6
if start_1ms_us < 0
  let start_1ms_us = 0
end

* figures
let ibias_ua   = $irun_n * 1e6
let ibias_p_ua = $irun_p * 1e6
let idd_ua     = $idd_ua * 1e6
echo "ibias_ua = $&ibias_ua"
echo "ibias_p_ua = $&ibias_p_ua"
echo "idd_ua = $&idd_ua"
echo "start_1us_us = $&start_1us_us"
echo "start_1ms_us = $&start_1ms_us"
.endc

.end
