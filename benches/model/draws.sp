model draws: follower offset and Z mirror errors of several cores under mismatch

* ----------------------------------------------------------------
* draws.sp  mismatch draws of the core, several instances a deck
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

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
* Every instance has its own bias, RX and source impedance and shares
* only ideal sources, so each draws its mismatch on its own.
vdd    vdd    0 {vdd}
vrxs   rxs    0 {vrx}
vy     y      0 {vrx}
ve     zs     0 {vdd/2}
ren    vdd    en {rsrc}

* ----------------------------------------------------------------
* DUTs
* ----------------------------------------------------------------
@DUTS@

.control
set num_threads=1
foreach code @CODES@
  let vyset = vlow + $code*vstep
  alter vy dc = $&vyset
  op
@PRINTS@
end
rusage time
.endc
.end
