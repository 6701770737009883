* ----------------------------------------------------------------
* duira_channel.sp  stimulator channel top and its wiring
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------
* X and XS are separate pins, and the bias has its own supply pin VDDB,
* so the loop and startup benches can break or sense them on this very
* wiring. duira_channel ties both.

.subckt duira_core VDD VDDB VSS VREFH VREFL VRX VMID ELEC C6 C5 C4 C3 C2 C1 C0 SHORT X XS EN

* blocks
xbias  VDDB VSS vbn vbp vcn vcp EN duira_bias
xdac   VDD VSS VREFH VREFL C6 C5 C4 C3 C2 C1 C0 vdac EN duira_dac
xccii  VDD VSS vdac X XS ELEC vbn vbp vcn vcp EN duira_ccii
xshort VDD VSS SHORT ELEC VMID duira_short

xrx    X VRX VSS duira_rx

* estimated loads of the wires between the blocks; the drawn blocks' own
* wiring comes with their extraction
cwdac  vdac VSS 50f
cwx    X    VSS 150f
cwelec ELEC VSS 300f
cwbn   vbn  VSS 50f
cwbp   vbp  VSS 50f

.ends

* ----------------------------------------------------------------
* Top
* ----------------------------------------------------------------

.subckt duira_channel VDD VSS VREFH VREFL VRX VMID ELEC C6 C5 C4 C3 C2 C1 C0 SHORT EN

* XS senses X at the resistor terminal
xcore  VDD VDD VSS VREFH VREFL VRX VMID ELEC C6 C5 C4 C3 C2 C1 C0 SHORT x x EN duira_core

.ends
