* ----------------------------------------------------------------
* duira_zmirror.sp  source and sink Z copies
* ----------------------------------------------------------------

.subckt duira_zmirror VDD VSS Z GP GN VCPO VCNO

* source copy, same size and gates as the X side
xpoz   poz  GP   VDD  VDD sky130_fd_pr__pfet_01v8     w=200 l=3.75 ad=58 as=58 pd=400.6 ps=400.6
xpcz   Z    VCPO poz  VDD sky130_fd_pr__pfet_01v8     w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6

* sink copy
xncz   Z    VCNO noz  VSS sky130_fd_pr__nfet_01v8     w=150 l=0.5 ad=43.5 as=43.5 pd=300.6 ps=300.6
xnoz   noz  GN   VSS  VSS sky130_fd_pr__nfet_01v8     w=100 l=4.5 ad=29 as=29 pd=200.6 ps=200.6

.ends
