cycle bench: one full-scale biphasic cycle driven by the sequencer

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_channel.sp
.include benches/sequencer.sp
.include benches/cycle_marks.inc

* ----------------------------------------------------------------
* Options
* ----------------------------------------------------------------
* KLU with a pivot threshold of 0.1 in place of 0.001. In standby the
* conductances span twelve decades, and at 0.001 KLU kept pivots that
* took ten to thirty Newton iterations a step, or not, by the mere order
* of the sources in the deck.
* The clock is digital, so its edges set no breakpoints. The marks of
* cycle_marks.inc set the steps that the sequencer's events and the
* settle row need, and 100 ns bounds the rest.
.options method=gear klu pivrel=0.1

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param tedge  = 5n
.param trst   = 2.2u
.param tstart = 6.2u
.param tstop  = 263u

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 {vdd}
vmids  mid    0 {vdd/2}

* the channel's own supply, so that its power is read apart from the
* sequencer's drivers
vddch  vddch  0 {vdd}

* references through the bench impedance
vrefhs refhs  0 {vrefh}
rrefh  refhs  vrefh {rsrc}
vrefls refls  0 {vrefl}
rrefl  refls  vrefl {rsrc}
vrxs   rxs    0 {vrx}
rrx    rxs    vrx {rsrc}

* clock of 1 MHz, a digital node rising at 0.5 us and every 1 us after
vclkc  clkc   0 0
aclk   clkc   clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5
+      init_phase=0 rise_delay=1n fall_delay=1n

* reset, start and amplitude 63
* RST_N starts high and falls, because the cosimulated flops only see an
* asynchronous reset on its edge
vrsts  rsts   0 pwl(0 {vdd} {tedge} {vdd} {2*tedge} 0 {trst} 0 {trst+tedge} {vdd})
rrst   rsts   rst_n {rsrc}
vstas  stas   0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
rsta   stas   start {rsrc}
vamps  amps   0 {vdd}
ra5    amps   a5 {rsrc}
ra4    amps   a4 {rsrc}
ra3    amps   a3 {rsrc}
ra2    amps   a2 {rsrc}
ra1    amps   a1 {rsrc}
ra0    amps   a0 {rsrc}

* electrode model, returned to mid-supply
velec  elec   eload 0
rel    eload  eint 1k
cel    eint   mid 100n
rleak  eint   mid 1meg
* the electrode starts discharged
.ic v(eint)={vdd/2}
* switch return
vmidm  vmid   mid 0

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xseq   vdd 0 clk rst_n start a5 a4 a3 a2 a1 a0 c6 c5 c4 c3 c2 c1 c0 short busy en duira_seq
xch    vddch 0 vrefh vrefl vrx vmid elec c6 c5 c4 c3 c2 c1 c0 short en duira_channel

.save i(velec) i(vmidm) v(c6) v(c0) v(short) v(en)
.save i(vddch) i(vrefhs) i(vrefls) i(vrxs) i(vmids) v(vddch) v(refhs) v(refls) v(rxs) v(mid)

.control
set num_threads=1
* The run stops 12 us after SHORT closes. The channel sleeps from the
* next clock, and the standby power is read over the last 5 us.
tran 20n 263u 0 100n

* power delivered by each source of the channel, negative while it sinks
let p_vdd   = -v(vddch)*i(vddch)
let p_vrefh = -v(refhs)*i(vrefhs)
let p_vrefl = -v(refls)*i(vrefls)
let p_vrx   = -v(rxs)*i(vrxs)
let p_vmid  = -v(mid)*i(vmids)
wrdata cycle.txt i(velec) i(vmidm) v(c6) v(c0) v(short) v(en) p_vdd p_vrefh p_vrefl p_vrx p_vmid
rusage time
.endc
.end
