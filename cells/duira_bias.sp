* ----------------------------------------------------------------
* duira_bias.sp  beta multiplier with start-up and cascode bias
* ----------------------------------------------------------------

.subckt duira_bias VDD VSS VBN VBP VCN VCP EN

* beta multiplier
xcp1   ncore VBP   VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcp2   VBP   VBP   VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcn1   ncore ncore VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcn2a  VBP   ncore nres  VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcn2b  VBP   ncore nres  VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcn2c  VBP   ncore nres  VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcn2d  VBP   ncore nres  VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
* length trimmed for 1.0 uA in the unit devices at tt
xres   nres  VSS   VSS       sky130_fd_pr__res_high_po_0p35   l=50.2

* wide-swing VBN diode
* copy of the unit stack, to match the loads' drain voltages
xbp    pbn   VBP   VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xbpc   VBN   VCP   pbn   VDD sky130_fd_pr__pfet_01v8 w=4    l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xbnc   VBN   VCN   nbn   VSS sky130_fd_pr__nfet_01v8 w=2    l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xbn    nbn   VBN   VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58

* cascode gates
* weak diodes put each unit device 0.1 to 0.2 V above its Vdsat
xgp    VCN   VBP   VDD   VDD sky130_fd_pr__pfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xgn    VCN   VCN   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6  ad=0.12  as=0.12  pd=1.42  ps=1.42
xhn    VCP   ncore VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xhp    VCP   VCP   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.58 l=4  ad=0.17  as=0.17  pd=1.74  ps=1.74

* start-up
* pull-up gated by VCN, which turns it off once the core runs
* Its supply goes through xsg, and kick is held low in standby, because
* the kick device would otherwise join the clamped VBP and ncore.
xsg    sus   enb   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
xsu    kick  VCN   sus   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12  as=0.12  pd=1.42  ps=1.42
xsd    kick  ncore VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
xsk    VBP   kick  ncore VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42


* ----------------------------------------------------------------
* Standby
* ----------------------------------------------------------------
* EN low holds the core at its zero-current state and every bias line
* at the rail that turns its devices off. The start-up then acts on the
* rise of EN as on a supply ramp.
xien   enb   EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiep   enb   EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkbp   VBP   EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkcp   VCP   EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkbn   VBN   enb   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkcn   VCN   enb   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xknc   ncore enb   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xkk    kick  enb   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
