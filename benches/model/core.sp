model core: follower offset and gain, Z mirrors across the window

* ----------------------------------------------------------------
* core.sp  follower and Z mirror parameters of the channel model
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.csparam vlow  = {vrefl}
.csparam vstep = {(vrefh-vrefl)/128}
.csparam vmid  = {vdd/2}
.csparam ilsb  = {(vrefh-vrefl)/128/2460}

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 {vdd}
vrxs   rxs    0 {vrx}
rrx    rxs    vrx {rsrc}

* follower input at the ideal level of the code under test
vy     y      0 {vrx} ac 1

* Z held at the electrode level under test
ve     zs     0 {vdd/2}

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xbias  vdd 0 vbn vbp vcn vcp en duira_bias
xccii  vdd 0 y x xs z vbn vbp vcn vcp en duira_ccii
* X current sensed ahead of RX, XS at its terminal
vix    x      xs     0
xrx    xs     vrx    0 duira_rx
viz    z      zr     0
* noiseless; shorted for the operating points, 1 kOhm for .noise
rz     zr     zs     1m noisy=0

* sense devices on the output gates, for the gm/I of each code
* gm/I follows the gate overdrive and depends on the length only through
* the threshold, so a narrow device of about the drawn length reads it.
egp    gps    0      xccii.gp 0 1
egn    gns    0      xccii.gn 0 1
vsdp   sdp    0      {vdd/2}
vsdn   sdn    0      {vdd/2}
xsp    sdp    gps    vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3.75 ad=2.9 as=2.9 pd=20.6 ps=20.6
xsn    sdn    gns    0   0   sky130_fd_pr__nfet_01v8 w=10 l=4.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

.control
set num_threads=1
let levels = vector(3)
let levels[0] = vmid - 0.3
let levels[1] = vmid
let levels[2] = vmid + 0.3

* ----------------------------------------------------------------
* Follower and mirrors along the codes
* ----------------------------------------------------------------
foreach code @CODES@
  let vyset = vlow + $code*vstep
  alter vy dc = $&vyset
  op
  let vy_{$code} = v(y)
  let vx_{$code} = v(xs)
  let ix_{$code} = i(vix)
  let iz_{$code} = i(viz)
  let vgp_{$code} = v(xccii.gp)
  let vgn_{$code} = v(xccii.gn)
  let gmi_source_{$code} = @m.xsp.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xsp.msky130_fd_pr__pfet_01v8[id])
  let gmi_sink_{$code} = @m.xsn.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xsn.msky130_fd_pr__nfet_01v8[id])
  print vy_{$code} vx_{$code} ix_{$code} iz_{$code} vgp_{$code} vgn_{$code} gmi_source_{$code} gmi_sink_{$code}
  if @SLOPE@
    tf v(xs) vy
    let slope_{$code} = transfer_function
    print slope_{$code}
  end
end

* ----------------------------------------------------------------
* Output conductance about mid-supply
* ----------------------------------------------------------------
foreach code @WINDOW@
  let vyset = vlow + $code*vstep
  alter vy dc = $&vyset
  foreach point 0 1 2
    let level = const.levels[$point]
    alter ve dc = $&level
    op
    let ve_{$code}_{$point} = v(zs)
    let iz_{$code}_{$point} = i(viz)
    let ix_{$code}_{$point} = i(vix)
    print ve_{$code}_{$point} iz_{$code}_{$point} ix_{$code}_{$point}
  end
  let level = const.levels[1]
  alter ve dc = $&level
end
* ----------------------------------------------------------------
* Noise
* ----------------------------------------------------------------
if @NOISE@
  alter rz 1k
  foreach code 127 1
    let vyset = vlow + $code*vstep
    alter vy dc = $&vyset
    let vsource = vmid - ($code - 64)*ilsb*1k
    alter ve dc = $&vsource
    noise v(z,zs) vy dec 10 100 100k 1
    let core_{$code} = onoise_total/1k
    let rx_{$code} = sqrt(onoise_total_r.xrx.x0.x0.rbody_thermal^2 + onoise_total_r.xrx.x0.x0.rhead_thermal^2 + onoise_total_rrx_thermal^2)/1k
    print core_{$code} rx_{$code}
  end
end
rusage time
.endc
.end
