duira_ccii block bench
* ----------------------------------------------------------------
* ccii.sp  Z-to-X current copy error of the CCII core
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_bias.sp
.include cells/duira_rx.sp

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param ilsb = {(vrefh-vrefl)/128}
.param code = 1
.param vy   = {vrefl + code*ilsb}

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd  0 {vdd}
vy     ys   0 {vy}
* middle DAC tap resistance
rdac   ys   y 10k
vrx    vrxs 0 {vrx}
rrx    vrxs vrx {rsrc}
vz     zs   0 {vdd/2}

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xbias  vdd 0 vbn vbp vcn vcp en duira_bias
xdut   vdd 0 y x xs z vbn vbp vcn vcp en duira_ccii

* X current sensed ahead of the resistor, XS at its terminal
vix    x    xs   0
xrx    xs   vrx  0 duira_rx
viz    z    zr   0
rz     zr   zs   1k

.control
set num_threads=1
foreach code 1 127
  alterparam code = $code
  reset
  op
  let ix  = i(vix)*1e6
  let iz  = i(viz)*1e6
  * A dead or saturated core must stop the run, not divide by zero:
  * both codes draw about 95 uA through RX at tt.
  if abs(ix) < 40
    echo "code $code: X current of $&ix uA, the core is not working"
    quit 1
  end
  let err = (iz/ix - 1)*100
  echo "code $code: ix_ua = $&ix iz_ua = $&iz"
  echo "copy_err_pct = $&err"
end
.endc

.end
