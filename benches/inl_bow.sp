inl bow bench: X and Z currents and output-device margins along the codes

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_channel.sp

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

vc0    c0     0 0
vc1    c1     0 0
vc2    c2     0 0
vc3    c3     0 0
vc4    c4     0 0
vc5    c5     0 0
vc6    c6     0 {vdd}
vshort short  0 0

* nominal LSB current, read by the control block
vlsb   lsb    0 {(vrefh-vrefl)/128/2460}

* electrode returned through 1 kOhm to a level placed so that ELEC sits
* at the target, as in the inl bench
ve     ebs    0 0.5
vam    ves    ebs 0
re     elec   ves 1k

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xch    vdd 0 vrefh vrefl vrx vmid elec c6 c5 c4 c3 c2 c1 c0 short en duira_channel

* One operating point a code, since device parameters are read from an
* operating point. Each restarts from nothing with gmin stepping (note on
* operating points of the whole channel), about 3 s a point.
.control
set num_threads=1
op
let vddv = v(vdd)
set vddtext = "$&vddv"
let ilsb = v(lsb)
set lsbtext = "$&ilsb"
set fol = xch.xcore.xccii.xfol
set zm = xch.xcore.xccii.xzm

foreach level 0 1 2
  let target = 0.5 + $level*($vddtext - 1)/2
  set targettext = "$&target"
  foreach code 1 8 16 24 32 40 48 56 60 64 68 72 76 80 84 88 92 96 100 104 108 112 116 120 124 127
    * code bits
    let rest = $code
    foreach bit 6 5 4 3 2 1 0
      let weight = 2^$bit
      let high = floor(rest/weight)
      let rest = rest - high*weight
      let drive = high*$vddtext
      alter vc{$bit} dc = $&drive
    end
    let source = $targettext - ($code - 64)*$lsbtext*1000
    alter ve dc = $&source
    op

    let irx = i(vrxs)
    let iz = i(vam)
    let vx = v(xch.x)
    let vdac = v(xch.xcore.vdac)
    let velec = v(elec)
    let vcpo = v(xch.xcore.xccii.vcpo)
    echo "point $level $code $&vdac $&vx $&velec $&irx $&iz $&vcpo"
    foreach device xpox xpcx
      let vds = abs(@m.{$fol}.{$device}.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.{$fol}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      let id = abs(@m.{$fol}.{$device}.msky130_fd_pr__pfet_01v8[id])
      let gds = @m.{$fol}.{$device}.msky130_fd_pr__pfet_01v8[gds]
      echo "device $level $code $device $&vds $&vdsat $&id $&gds"
    end
    foreach device xnox xncx
      let vds = abs(@m.{$fol}.{$device}.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.{$fol}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      let id = abs(@m.{$fol}.{$device}.msky130_fd_pr__nfet_01v8[id])
      let gds = @m.{$fol}.{$device}.msky130_fd_pr__nfet_01v8[gds]
      echo "device $level $code $device $&vds $&vdsat $&id $&gds"
    end
    foreach device xpoz xpcz
      let vds = abs(@m.{$zm}.{$device}.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.{$zm}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      let id = abs(@m.{$zm}.{$device}.msky130_fd_pr__pfet_01v8[id])
      let gds = @m.{$zm}.{$device}.msky130_fd_pr__pfet_01v8[gds]
      echo "device $level $code $device $&vds $&vdsat $&id $&gds"
    end
    foreach device xnoz xncz
      let vds = abs(@m.{$zm}.{$device}.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.{$zm}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      let id = abs(@m.{$zm}.{$device}.msky130_fd_pr__nfet_01v8[id])
      let gds = @m.{$zm}.{$device}.msky130_fd_pr__nfet_01v8[gds]
      echo "device $level $code $device $&vds $&vdsat $&id $&gds"
    end
  end
end
rusage time
.endc
.end
