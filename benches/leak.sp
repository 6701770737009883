leak bench: electrode current in standby with SHORT open, after a pulse and from power-up

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
.include cells/duira_channel.sp

* ----------------------------------------------------------------
* Options
* ----------------------------------------------------------------
* KLU with a pivot threshold of 0.1: at its 0.001 the sleeping
* channel can stall it (note on the cycle with EN, section 4)
.options method=gear klu pivrel=0.1

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------
* EN falls one clock after the code returns to 64, as the sequencer
* lowers it
.param tpulse = 10u
.param tsleep = 11u
.param tedge  = 5n
.param tramp  = 1u

* ----------------------------------------------------------------
* After a pulse
* ----------------------------------------------------------------
* code 127 from the running operating point, then code 64 and EN low,
* with SHORT low throughout
vdda   vdda   0 {vdd}
vrefha refha  0 {vrefh}
rrefha refha  vrefha {rsrc}
vrefla refla  0 {vrefl}
rrefla refla  vrefla {rsrc}
vrxa   rxa    0 {vrx}
rrxa   rxa    vrxa {rsrc}

vhigha higha  0 {vdd}
vlowa  lowa   0 0
rc6a   higha  c6a {rsrc}
vcodea codea  0 pwl(0 {vdd} {tpulse} {vdd} {tpulse+tedge} 0)
rc5a   codea  c5a {rsrc}
rc4a   codea  c4a {rsrc}
rc3a   codea  c3a {rsrc}
rc2a   codea  c2a {rsrc}
rc1a   codea  c1a {rsrc}
rc0a   codea  c0a {rsrc}
rshrta lowa   shorta {rsrc}
vena   ensa   0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+tedge} 0)
rena   ensa   ena {rsrc}

* electrodes held 0.5 V from either rail through the electrode's 1 kOhm
vella  ellas  0 0.5
rella  ellas  ella 1k
velha  elhas  0 {vdd-0.5}
relha  elhas  elha 1k

xloa   vdda 0 vrefha vrefla vrxa mid ella c6a c5a c4a c3a c2a c1a c0a shorta ena duira_channel
xhia   vdda 0 vrefha vrefla vrxa mid elha c6a c5a c4a c3a c2a c1a c0a shorta ena duira_channel

* ----------------------------------------------------------------
* From power-up
* ----------------------------------------------------------------
* supply ramp with EN low, code 64 and SHORT low
vddc   vddc   0 pwl(0 0 {tramp} {vdd})
vrefhc refhc  0 {vrefh}
rrefhc refhc  vrefhc {rsrc}
vreflc reflc  0 {vrefl}
rreflc reflc  vreflc {rsrc}
vrxc   rxc    0 {vrx}
rrxc   rxc    vrxc {rsrc}

vlowc  lowc   0 0
rc6c   vddc   c6c {rsrc}
rc5c   lowc   c5c {rsrc}
rc4c   lowc   c4c {rsrc}
rc3c   lowc   c3c {rsrc}
rc2c   lowc   c2c {rsrc}
rc1c   lowc   c1c {rsrc}
rc0c   lowc   c0c {rsrc}
rshrtc lowc   shortc {rsrc}
renc   lowc   enc {rsrc}

* electrodes held 0.5 V from either rail, rising with the supply
vellc  ellcs  0 pwl(0 0 {tramp} 0.5)
rellc  ellcs  ellc 1k
velhc  elhcs  0 pwl(0 0 {tramp} {vdd-0.5})
relhc  elhcs  elhc 1k

xloc   vddc 0 vrefhc vreflc vrxc mid ellc c6c c5c c4c c3c c2c c1c c0c shortc enc duira_channel
xhic   vddc 0 vrefhc vreflc vrxc mid elhc c6c c5c c4c c3c c2c c1c c0c shortc enc duira_channel

* ----------------------------------------------------------------
* Shared
* ----------------------------------------------------------------
vmids  mid    0 {vdd/2}

.save v(ena) v(vddc) i(vella) i(velha) i(vellc) i(velhc)

.control
set num_threads=1
* The floating nodes of the core settle within about 1 ms at the fast
* corner, so the post reads the last 0.5 ms and checks it against the
* 0.5 ms before.
tran 20n 2m 0 10u
wrdata leak.txt v(ena) v(vddc) i(vella) i(velha) i(vellc) i(velhc)
rusage time
.endc
.end
