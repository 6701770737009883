* ----------------------------------------------------------------
* duira_rx.sp  X resistor that sets full scale
* ----------------------------------------------------------------

.subckt duira_rx X VRX VSS

* 2.46 kOhm with its heads
* The kit's 2p85 cell is the generic res_high_po at w = 2.85, and the
* name x0 is the extraction's, so the model's core deck reads RX's noise
* as x0.x0.rbody on the schematic and on the layout alike.
x0     X VRX VSS sky130_fd_pr__res_high_po_2p85 l=20.3

.ends
