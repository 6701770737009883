follower block bench: quiescent and full-scale currents of the output devices, output gate poles

* ----------------------------------------------------------------
* follower.sp  follower output currents and gate poles
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_follower.sp
.include cells/duira_zmirror.sp

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param ilsb = {(vrefh-vrefl)/128}
.param code = 64
.param vy   = {vrefl + code*ilsb}
.param ve   = {vdd/2}

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd  0 {vdd}
vy     ys   0 {vy}
* middle DAC tap resistance
rdac   ys   y 10k
vrx    vrxs 0 {vrx}
rrx    vrxs vrx {rsrc}
ve     ves  0 {ve}

* Main loop closed at DC and open in AC: XS follows X through a very
* large inductor and is held to AC ground by a very large capacitor.
lopen  x    xs  1meg
copen  xs   0   1

* gate impedance probes, AC only
igp    0    gp  dc 0 ac 0
ign    0    gn  dc 0 ac 0

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xbias  vdd 0 vbn vbp vcn vcp en duira_bias
xfol   vdd 0 y x xs gp gn vcpo vcno vbn vbp vcn vcp en duira_follower
xzm    vdd 0 z gp gn vcpo vcno duira_zmirror
xrx    x vrx 0 duira_rx
re     z ves 1k

* sense copies of the output devices, exactly as xpox and xnox
* Their gates are driven through unity buffers, so the copies add no
* load to the output gates and leave the gate poles where they are.
egp    gps  0 gp 0 1
egn    gns  0 gn 0 1
xsp    vsp  gps vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=3.75 ad=58 as=58 pd=400.6 ps=400.6
vsp    vsp  0 {vdd-0.35}
xsn    vsn  gns 0   0   sky130_fd_pr__nfet_01v8 w=100 l=4.5 ad=29 as=29 pd=200.6 ps=200.6
vsn    vsn  0 0.35

.control
set num_threads=1
foreach code 64 127 1
  alterparam code = $code
  reset
  op
  let ipo = i(vsp)*1e6
  let ino = -i(vsn)*1e6
  let off = (v(x)-v(y))*1000
  echo "code $code: ipo_ua = $&ipo ino_ua = $&ino offset_mv = $&off"
  if $code = 64
    echo "iq_ua = $&ipo"
    echo "iq_ua = $&ino"
  end
  if $code = 127
    echo "imin_ua = $&ino"
  end
  if $code = 1
    echo "imin_ua = $&ipo"
  end

  * gate poles: -3 dB of each gate's impedance against 1 kHz
  foreach gate gp gn
    alter igp acmag = 0
    alter ign acmag = 0
    alter i$gate acmag = 1
    ac dec 20 1k 1g
    let zgate = vdb($gate)
    let z1k_db = -1e3
    let pole_hz = -1
    meas ac z1k_db find zgate at=1k
    let ztarget = z1k_db - 3
    meas ac pole_hz when zgate=ztarget fall=1
    if z1k_db < -900 or pole_hz < 0
      echo "code $code: no pole found at $gate"
      quit 1
    end
    let pole = pole_hz/1e6
    echo "code $code gate $gate:"
    echo "gate_pole_mhz = $&pole"
  end
  alter igp acmag = 0
  alter ign acmag = 0
end
.endc

.end
