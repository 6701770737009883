* ----------------------------------------------------------------
* sequencer.sp  sequencer cosimulation with sc_hd output drivers
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Fixed cycle
* ----------------------------------------------------------------
* Width 100, gap 20 and cathodic first, the cycle that every sign-off
* bench runs. The ties are digital, so they add no bridge and no
* breakpoint.
.subckt duira_seq VDD VSS CLK RST_N START A5 A4 A3 A2 A1 A0 C6 C5 C4 C3 C2 C1 C0 SHORT BUSY EN
ahigh  dhigh seq_high
alow   dlow  seq_low
.model seq_high d_pullup
.model seq_low  d_pulldown
* width 001100100, gap 00010100, anodic_first 0
xtimed VDD VSS CLK RST_N START A5 A4 A3 A2 A1 A0
+      dlow dlow dhigh dhigh dlow dlow dhigh dlow dlow
+      dlow dlow dlow dhigh dlow dhigh dlow dlow
+      dlow
+      C6 C5 C4 C3 C2 C1 C0 SHORT BUSY EN duira_seq_timed
.ends

* ----------------------------------------------------------------
* Programmable cycle
* ----------------------------------------------------------------
* W8 to W0, G7 to G0 and AF are digital nodes, tied by the caller.
.subckt duira_seq_timed VDD VSS CLK RST_N START A5 A4 A3 A2 A1 A0
+ W8 W7 W6 W5 W4 W3 W2 W1 W0 G7 G6 G5 G4 G3 G2 G1 G0 AF
+ C6 C5 C4 C3 C2 C1 C0 SHORT BUSY EN

* input bridges
* in_low equals in_high (half supply), so an input never reads as x,
* because Icarus takes 0 to x and x to 1 as two clock edges.
* CLK is a digital node and bypasses the bridges. The edges of an
* analog clock are breakpoints, and the step restarts at a fraction of
* a nanosecond after each one, which tripled the time points of the
* cycle bench's flat spans.
ain   [%vd(RST_N VSS) %vd(START VSS)
+      %vd(A5 VSS) %vd(A4 VSS) %vd(A3 VSS) %vd(A2 VSS) %vd(A1 VSS) %vd(A0 VSS)]
+     [drst_n dstart da5 da4 da3 da2 da1 da0] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* sequencer logic
* Ports go in the module's order, buses most significant bit first.
* $ROOT is replaced by the sign-off tool, and ivlng.vpi and libvvp
* are taken from ngspice's own library folder.
acosim [CLK drst_n dstart da5 da4 da3 da2 da1 da0
+       W8 W7 W6 W5 W4 W3 W2 W1 W0 G7 G6 G5 G4 G3 G2 G1 G0 AF]
+      [dc6 dc5 dc4 dc3 dc2 dc1 dc0 dshort dbusy den] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/duira_sequencer.vvp"] delay=1n

* output bridges
* 1 ns edges, and the high level follows the corner's vdd.
aout  [dc6 dc5 dc4 dc3 dc2 dc1 dc0 dshort dbusy]
+     [%vd(bc6 VSS) %vd(bc5 VSS) %vd(bc4 VSS) %vd(bc3 VSS) %vd(bc2 VSS)
+      %vd(bc1 VSS) %vd(bc0 VSS) %vd(bshort VSS) %vd(bbusy VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
aen   [den] [%vd(ben VSS)] seq_en
.model seq_en  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* output drivers
xbc6    bc6    VSS VSS VDD VDD C6    sky130_fd_sc_hd__buf_2
xbc5    bc5    VSS VSS VDD VDD C5    sky130_fd_sc_hd__buf_2
xbc4    bc4    VSS VSS VDD VDD C4    sky130_fd_sc_hd__buf_2
xbc3    bc3    VSS VSS VDD VDD C3    sky130_fd_sc_hd__buf_2
xbc2    bc2    VSS VSS VDD VDD C2    sky130_fd_sc_hd__buf_2
xbc1    bc1    VSS VSS VDD VDD C1    sky130_fd_sc_hd__buf_2
xbc0    bc0    VSS VSS VDD VDD C0    sky130_fd_sc_hd__buf_2
xbshort bshort VSS VSS VDD VDD SHORT sky130_fd_sc_hd__buf_2
xbbusy  bbusy  VSS VSS VDD VDD BUSY  sky130_fd_sc_hd__buf_2
xben    ben    VSS VSS VDD VDD EN    sky130_fd_sc_hd__buf_2

.ends
