offset bench: follower offset at X itemised by device from Avt and sensitivity

* ----------------------------------------------------------------
* offset.sp  follower offset by device
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 {vdd}
vrxs   rxs    0 {vrx}
rrx    rxs    vrx {rsrc}

* code 64, Z held at mid-supply
vy     y      0 {vrx}
ve     zs     0 {vdd/2}

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xbias  vdd 0 vbn vbp vcn vcp en duira_bias
xccii  vdd 0 y x xs z vbn vbp vcn vcp en duira_ccii
vix    x      xs     0
xrx    xs     vrx    0 duira_rx
viz    z      zs     0

.control
set num_threads=1
set fol = xccii.xfol

op
let vos = v(xs) - v(y)
set vos0 = "$&vos"
let vosmv = vos*1e3
echo "vos_mv = $&vosmv"
let gm_input = @m.{$fol}.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
set gm_input = "$&gm_input"

* drain-source margins of the first stage
let margin_xm1_mv = (@m.{$fol}.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$fol}.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let margin_xmt_mv = (@m.{$fol}.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.{$fol}.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let margin_xp1_mv = (abs(@m.{$fol}.xp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$fol}.xp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let margin_xpc1_mv = (abs(@m.{$fol}.xpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$fol}.xpc1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let margin_xns1_mv = (@m.{$fol}.xns1.msky130_fd_pr__nfet_01v8[vds] - @m.{$fol}.xns1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let vdsat_xp1_mv = abs(@m.{$fol}.xp1.msky130_fd_pr__pfet_01v8[vdsat])*1e3
print margin_xm1_mv margin_xmt_mv margin_xp1_mv margin_xpc1_mv margin_xns1_mv vdsat_xp1_mv

* ----------------------------------------------------------------
* Each device: gm ratio, kit sigma and simulated dVos/dVt
* ----------------------------------------------------------------
* Entries come in threes: instance, model and the kit's Avt in V um
* (sw_mm_vth0 of the kit's global model parameters, applied as
* Avt / sqrt(W L) to delvto). The threshold is moved by 1 mV through
* the instance's delvto, where the kit also puts its corner shift and
* mismatch draw. The EN clamps are off when active and are left out.
set lvt = nfet_01v8_lvt
set n = nfet_01v8
set p = pfet_01v8
set entries = ( xm1 $lvt 5.46e-3 xm2 $lvt 5.46e-3 xp1 $p 5.86e-3 xp2 $p 5.86e-3 xpc1 $p 5.86e-3 xpc2 $p 5.86e-3 xns1 $n 3.36e-3 xns2 $n 3.36e-3 xsa $p 5.86e-3 xsb $p 5.86e-3 xsr1 $p 5.86e-3 xsr2 $p 5.86e-3 xmpu $lvt 5.46e-3 xmpl $lvt 5.46e-3 xdp2 $p 5.86e-3 xmp2 $p 5.86e-3 xmt $n 3.36e-3 xfbn $n 3.36e-3 xfbp $p 5.86e-3 xts $p 5.86e-3 xpq $p 5.86e-3 xmq $lvt 5.46e-3 xfix $n 3.36e-3 xdcm $n 3.36e-3 xdp $p 5.86e-3 xdn $n 3.36e-3 xrpu $lvt 5.46e-3 xbp $p 5.86e-3 xrpl $p 5.86e-3 xbn $n 3.36e-3 xpox $p 5.86e-3 xpcx $p 5.86e-3 xncx $n 3.36e-3 xnox $n 3.36e-3 )
* a shell variable, because every op opens a new plot
set sumsq = 0
set position = 0
foreach word $entries
  if $position = 0
    set device = $word
  end
  if $position = 1
    set kind = $word
  end
  if $position = 2
    set path = @m.{$fol}.{$device}.msky130_fd_pr__{$kind}
    op
    let ratio = {$path}[gm]/$gm_input
    let sigma = $word/sqrt({$path}[w]*{$path}[l]*1e12)
    let shift = {$path}[delvto]
    let moved = shift + 1e-3
    set ratio = "$&ratio"
    set sigma = "$&sigma"
    set shift = "$&shift"
    alter {$path}[delvto] = moved
    op
    let sens = (v(xs) - v(y) - $vos0)/1e-3
    let share = abs(sens)*$sigma*1e3
    let sigmamv = $sigma*1e3
    echo "device $device: gm_ratio $ratio, sigma_vt $&sigmamv mV, dvos_dvt $&sens"
    echo "share_{$device}_mv = $&share"
    let accumulated = $sumsq + share*share
    set sumsq = "$&accumulated"
    alter {$path}[delvto] = $shift
  end
  let next = $position + 1
  set position = "$&next"
  if $position = 3
    set position = 0
  end
end

* sum in power over every device, against the draws' sigma
let total = sqrt($sumsq)
echo "offset_sum_mv = $&total"
rusage time
.endc
.end
