duira_rx block bench
* ----------------------------------------------------------------
* rx.sp  resistance of RX at the full-scale drop
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_rx.sp

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param dv = {63*(vrefh-vrefl)/128}

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
* X held a full-scale drop above and below VRX
vrx    vrx    0 {vrx}
vxp    xp     0 {vrx+dv}
vxn    xn     0 {vrx-dv}

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xrxp   xp vrx 0 duira_rx
xrxn   xn vrx 0 duira_rx

* ----------------------------------------------------------------
* Measure
* ----------------------------------------------------------------
.control
set num_threads=1
save i(vxp) i(vxn) v(xp) v(xn) v(vrx)

op
if (abs(i(vxp)) < 1e-6) | (abs(i(vxn)) < 1e-6)
  echo "error: no current through RX"
  let rx_open = no_such_vector
  quit 1
end
let rp = (v(xp) - v(vrx)) / abs(i(vxp)) / 1e3
let rn = (v(vrx) - v(xn)) / abs(i(vxn)) / 1e3
echo "rx_kohm = $&rp"
echo "rx_kohm = $&rn"
.endc

.end
