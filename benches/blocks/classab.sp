classab block bench: step response of the class-AB control at codes 64, 127 and 1

* ----------------------------------------------------------------
* classab.sp  class-AB control loop step response
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_follower.sp
.include cells/duira_zmirror.sp

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param ilsb  = {(vrefh-vrefl)/128}
.param code  = 64
.param vy    = {vrefl + code*ilsb}
* reference step into the selector's quiescent diode, up then down
.param istep = 50n
.param tup   = 1u
.param tdown = 11u
.param tedge = 1n

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd  0 {vdd}
vy     ys   0 {vy}
* middle DAC tap resistance
rdac   ys   y 10k
vrx    vrxs 0 {vrx}
rrx    vrxs vrx {rsrc}
ve     ves  0 {vdd/2}

istep  0 xfol.vq pwl(0 0 {tup} 0 {tup+tedge} {istep} {tdown} {istep} {tdown+tedge} 0)

* enabled, through the bench impedance
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xbias  vdd 0 vbn vbp vcn vcp en duira_bias
xfol   vdd 0 y x x gp gn vcpo vcno vbn vbp vcn vcp en duira_follower
xzm    vdd 0 z gp gn vcpo vcno duira_zmirror
xrx    x vrx 0 duira_rx
re     z ves 1k

* sense copies of the output devices, exactly as xpox and xnox
* Their gates are driven through unity buffers, so the copies add no
* load to the output gates and leave the loop's poles where they are.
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
  * fixed 5 ns steps, so every corner samples the response alike
  tran 5n 21u 0 5n
  let ipo = i(vsp)*1e6
  let ino = -i(vsn)*1e6

  * edges as in the parameters, each window 10 us with its last 1 us as
  * final value
  let edges = vector(2)
  let edges[0] = 1u
  let edges[1] = 11u
  let span = 10u
  let tail = 1u

  * At full scale the control holds the idle device, so only its current
  * answers the step; at code 64 both do.
  set devices = ( ipo ino )
  if $code = 127
    set devices = ( ino )
  end
  if $code = 1
    set devices = ( ipo )
  end
  echo "code $code:"

  foreach device $devices
    let edge = 0
    while edge < 2
      let t0 = edges[edge]
      let t1 = t0 + span
      let tfinal = t1 - tail
      let tbase = t0 - 10n
      set t0text = "$&t0"
      set t1text = "$&t1"
      set tfinaltext = "$&tfinal"
      set tbasetext = "$&tbase"

      * Every measure below runs over a window inside the trace, so none
      * can fail. Sentinels still guard against a stale value.
      let before_ua = -1
      let final_ua = -1
      let top_ua = -1
      let bottom_ua = -1
      meas tran before_ua find $device at=$tbasetext
      meas tran final_ua avg $device from=$tfinaltext to=$t1text
      meas tran top_ua max $device from=$t0text to=$t1text
      meas tran bottom_ua min $device from=$t0text to=$t1text
      if before_ua < 0 or final_ua < 0 or top_ua < 0 or bottom_ua < 0
        echo "$device: a measure of the step response failed"
        quit 1
      end

      * step readable, yet small enough to stay linear
      let step = final_ua - before_ua
      let size = abs(step)/before_ua*100
      if size < 1 or size > 10
        echo "$device: step of $&size % of the quiescent current, outside 1 to 10 %"
        quit 1
      end

      if step > 0
        let overshoot = (top_ua - final_ua)/step*100
      else
        let overshoot = (final_ua - bottom_ua)/abs(step)*100
      end

      * settling: last sample outside 2 % of the step around the final value
      let outside = abs($device - final_ua) gt 0.02*abs(step)
      let inside_window = (time gt t0) * (time lt t1)
      let tlast = vecmax(outside * inside_window * time)
      let settle = (tlast - t0)*1e6
      echo "$device edge $&edge: before $&before_ua final $&final_ua uA"

      * A ringing or drifting loop must stop the run, not pass it.
      if tlast ge t0 + span/2
        echo "$device: not settled to 2 % within half the window"
        quit 1
      end
      echo "overshoot_pct = $&overshoot"
      echo "settle_us = $&settle"
      let edge = edge + 1
    end
  end
end
.endc

.end
