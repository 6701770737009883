margins bench: drain-source margins of the output devices at the compliance ends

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

* code 127 to start with; C6 and C5..C1 move together
vc6    c6     0 {vdd}
vclow  clow   0 {vdd}
vc0    c0     0 {vdd}
vshort short  0 0

* electrode returned through 1 kOhm; the source is moved after a first
* operating point so that ELEC sits at the compliance end
ve     ebs    0 0.5
vam    ves    ebs 0
re     elec   ves 1k

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xch    vdd 0 vrefh vrefl vrx vmid elec c6 clow clow clow clow clow c0 short en duira_channel

.control
set num_threads=1
op
let vddv = v(vdd)
set vddtext = "$&vddv"
set fol = xch.xcore.xccii.xfol
set zm = xch.xcore.xccii.xzm

foreach code 127 1
  if $code = 1
    alter vc6 dc = 0
    alter vclow dc = 0
  end
  foreach level 0 1
    let target = 0.5 + $level*($vddtext - 1)
    set targettext = "$&target"
    alter ve dc = $targettext
    op
    * place ELEC at the target with the current just found
    let source = $targettext - (v(elec) - v(ves))
    alter ve dc = $&source
    op
    let velecmv = v(elec)*1000
    echo "velec_c{$code}_{$level}_mv = $&velecmv"

    * output devices and cascodes, X side in the follower, Z side in the mirror
    foreach device xpox xpcx
      let margin = (abs(@m.{$fol}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$fol}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))*1000
      echo "margin_{$device}_c{$code}_{$level}_mv = $&margin"
    end
    foreach device xnox xncx
      let margin = (abs(@m.{$fol}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$fol}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))*1000
      echo "margin_{$device}_c{$code}_{$level}_mv = $&margin"
    end
    foreach device xpoz xpcz
      let margin = (abs(@m.{$zm}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$zm}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))*1000
      echo "margin_{$device}_c{$code}_{$level}_mv = $&margin"
    end
    foreach device xnoz xncz
      let margin = (abs(@m.{$zm}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$zm}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))*1000
      echo "margin_{$device}_c{$code}_{$level}_mv = $&margin"
    end
  end
end
.endc
.end
