duira_seq drive bench
* ----------------------------------------------------------------
* sequencer_drive.sp  one amp 63 pulse through the cosimulated sequencer
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include ../sequencer.sp

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
.param tedge  = 5n
.param treset = 2.2u
.param tstart = 5.2u

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
vdd    vdd    0 {vdd}

vstart starts 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vdd})
vamp   amps   0 {vdd}

* clock of 1 MHz, a digital node rising at 0.5 us and every 1 us after
vclkc  clkc   0 0
aclk   clkc   clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5
+      init_phase=0 rise_delay=1n fall_delay=1n

* RST_N starts high and falls after t = 0, because the cosimulated flops
* see no reset edge at t = 0 and would hold code 0 until the first clock.
vrst   rsts   0 pwl(0 {vdd} {tedge} {vdd} {2*tedge} 0 {treset} 0 {treset + tedge} {vdd})

rrst   rsts   rst_n 100
rstart starts start 100
ra5    amps   a5    100
ra4    amps   a4    100
ra3    amps   a3    100
ra2    amps   a2    100
ra1    amps   a1    100
ra0    amps   a0    100

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
xseq   vdd 0 clk rst_n start a5 a4 a3 a2 a1 a0 c6 c5 c4 c3 c2 c1 c0 short busy en duira_seq

* ----------------------------------------------------------------
* Loads
* ----------------------------------------------------------------
cc6    c6     0 20f
cc5    c5     0 20f
cc4    c4     0 20f
cc3    c3     0 20f
cc2    c2     0 20f
cc1    c1     0 20f
cc0    c0     0 20f
cshort short  0 20f
cen    en     0 20f

* ----------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(short) v(en)
tran 100n 300u

* supply and thresholds
meas tran supply find v(vdd) at=295u
let half = supply/2
let low  = 0.1*supply
let high = 0.9*supply

* codes mid-phase
* The wake runs from 7.5 to 27.5 us, the cathodic phase to 127.5 us and
* the anodic phase from 147.5 to 247.5 us.
let code_cathodic = 0
let code_anodic   = 0
foreach bit 6 5 4 3 2 1 0
  meas tran level_cathodic find v(c$bit) at=77u
  meas tran level_anodic   find v(c$bit) at=197u
  let code_cathodic = code_cathodic + 2^$bit*(level_cathodic gt half)
  let code_anodic   = code_anodic   + 2^$bit*(level_anodic gt half)
end
meas tran level_short find v(short) at=295u
let short_at_end = level_short gt half

* enable in idle, in the wake and at the end
meas tran level_en_idle find v(en) at=5u
meas tran level_en_wake find v(en) at=17u
meas tran level_en_end  find v(en) at=295u
let en_idle   = level_en_idle gt half
let en_wake   = level_en_wake gt half
let en_at_end = level_en_end gt half

* en falls one clock after SHORT closes
meas tran en_lag trig v(short) val=$&half rise=1 td=200u targ v(en) val=$&half fall=1 td=200u
let en_lag_us = en_lag*1e6

* C0 edge at the cathodic start, 10 to 90 %
meas tran c0_rise trig v(c0) val=$&low rise=1 targ v(c0) val=$&high rise=1
let c0_rise_ps = c0_rise*1e12

echo "code_cathodic = $&code_cathodic"
echo "code_anodic = $&code_anodic"
echo "short_at_end = $&short_at_end"
echo "en_idle = $&en_idle"
echo "en_wake = $&en_wake"
echo "en_at_end = $&en_at_end"
echo "en_lag_us = $&en_lag_us"
echo "c0_rise_ps = $&c0_rise_ps"
.endc

.end
