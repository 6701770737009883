* ----------------------------------------------------------------
* duira_rx.sp  X resistor that sets full scale
* ----------------------------------------------------------------

.subckt duira_rx X VRX VSS

* 2.46 kOhm with its heads
xrx    X VRX VSS sky130_fd_pr__res_high_po w=2.85 l=20.3

.ends
