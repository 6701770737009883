inl bench: output current at every code, electrode held at three levels

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_channel.sp

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param ilsb  = {(vrefh-vrefl)/128/2460}
.param tstep = 1.5u
.param tedge = 2n

* ----------------------------------------------------------------
* Options
* ----------------------------------------------------------------
* KLU with a pivot threshold of 0.1, as in the cycle bench, which gave
* the same figures in a sixth less time at tt
.options method=gear klu pivrel=0.1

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

* code bits count from 0 to 127, one code every tstep
* Every DC operating point restarts from nothing under the simulator's
* HSPICE mode and needs gmin stepping, so the codes are walked in one
* transient that carries each solution to the next.
vc0    c0     0 pulse(0 {vdd} {1*tstep}  {tedge} {tedge} {1*tstep-tedge}  {2*tstep})
vc1    c1     0 pulse(0 {vdd} {2*tstep}  {tedge} {tedge} {2*tstep-tedge}  {4*tstep})
vc2    c2     0 pulse(0 {vdd} {4*tstep}  {tedge} {tedge} {4*tstep-tedge}  {8*tstep})
vc3    c3     0 pulse(0 {vdd} {8*tstep}  {tedge} {tedge} {8*tstep-tedge}  {16*tstep})
vc4    c4     0 pulse(0 {vdd} {16*tstep} {tedge} {tedge} {16*tstep-tedge} {32*tstep})
vc5    c5     0 pulse(0 {vdd} {32*tstep} {tedge} {tedge} {32*tstep-tedge} {64*tstep})
vc6    c6     0 pulse(0 {vdd} {64*tstep} {tedge} {tedge} {64*tstep-tedge} {128*tstep})
vshort short  0 0
bcode  code   0 v = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6))/{vdd}

* electrode returned through 1 kOhm to a level placed so that ELEC sits
* at the target whatever the code
vtarget target 0 0.5
be     ebs    0 v = v(target) - (v(code)-64)*{ilsb}*1k
vam    ves    ebs 0
re     elec   ves 1k

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xch    vdd 0 vrefh vrefl vrx vmid elec c6 c5 c4 c3 c2 c1 c0 short en duira_channel

.save i(vam) i(vrxs) v(elec) v(code) v(vdd)

.control
set num_threads=1
op
let vddv = v(vdd)
set vddtext = "$&vddv"
foreach level 0 1 2
  let target = 0.5 + $level*($vddtext - 1)/2
  set targettext = "$&target"
  alter vtarget dc = $targettext
  echo "level $level: ELEC at $targettext V"

  tran 10n 192u 0 100n
  wrdata inl_$level i(vam) i(vrxs) v(elec) v(code)
end
rusage time
.endc
.end
