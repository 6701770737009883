standby bench: supply and reference currents in standby after a pulse and from power-up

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
* EN falls one clock after SHORT closes, as the sequencer lowers it
.param tpulse = 10u
.param tsleep = 11u
.param tedge  = 5n
.param tramp  = 1u

* ----------------------------------------------------------------
* After a pulse
* ----------------------------------------------------------------
* code 127 with SHORT low from the running operating point for 10 us,
* then one clock at code 64 with SHORT high, then EN low, as the sequencer
* ends a full-scale anodic phase. The nodes that EN does not clamp start
* standby from where that clock left them.
vdda   vdda   0 {vdd}
vrefha refha  0 {vrefh}
rrefha refha  vrefha {rsrc}
vrefla refla  0 {vrefl}
rrefla refla  vrefla {rsrc}
vrxa   rxa    0 {vrx}
rrxa   rxa    vrxa {rsrc}

vhigha higha  0 {vdd}
rc6a   higha  c6a {rsrc}
vcodea codea  0 pwl(0 {vdd} {tpulse} {vdd} {tpulse+tedge} 0)
rc5a   codea  c5a {rsrc}
rc4a   codea  c4a {rsrc}
rc3a   codea  c3a {rsrc}
rc2a   codea  c2a {rsrc}
rc1a   codea  c1a {rsrc}
rc0a   codea  c0a {rsrc}
vshrta shrta  0 pwl(0 0 {tpulse} 0 {tpulse+tedge} {vdd})
rshrta shrta  shorta {rsrc}
vena   ensa   0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+tedge} 0)
rena   ensa   ena {rsrc}

* The electrode returns to the channel's own VMID, so the charge that the
* pulse left on it flows back through the switch without reaching vmida.
vmida  mida   0 {vdd/2}
rela   eleca  einta 1k
cela   einta  mida  100n
rleaka einta  mida  1meg
.ic v(einta)={vdd/2}

xa     vdda 0 vrefha vrefla vrxa mida eleca c6a c5a c4a c3a c2a c1a c0a shorta ena duira_channel

* ----------------------------------------------------------------
* From power-up
* ----------------------------------------------------------------
* supply ramp with EN low, code 64 and SHORT high
vddc   vddc   0 pwl(0 0 {tramp} {vdd})
vrefhc refhc  0 {vrefh}
rrefhc refhc  vrefhc {rsrc}
vreflc reflc  0 {vrefl}
rreflc reflc  vreflc {rsrc}
vrxc   rxc    0 {vrx}
rrxc   rxc    vrxc {rsrc}

rc6c   vddc   c6c {rsrc}
rshrtc vddc   shortc {rsrc}
vlowc  lowc   0 0
rc5c   lowc   c5c {rsrc}
rc4c   lowc   c4c {rsrc}
rc3c   lowc   c3c {rsrc}
rc2c   lowc   c2c {rsrc}
rc1c   lowc   c1c {rsrc}
rc0c   lowc   c0c {rsrc}
renc   lowc   enc {rsrc}

vmidc  midc   0 {vdd/2}
relc   elecc  eintc 1k
celc   eintc  midc  100n
rleakc eintc  midc  1meg
.ic v(eintc)={vdd/2}

xc     vddc 0 vrefhc vreflc vrxc midc elecc c6c c5c c4c c3c c2c c1c c0c shortc enc duira_channel

* ----------------------------------------------------------------
* Saved
* ----------------------------------------------------------------
.save v(ena) v(vddc) i(vdda) i(vrefha) i(vrefla) i(vrxa) i(vmida) i(vddc) i(vrefhc) i(vreflc) i(vrxc) i(vmidc)

.control
set num_threads=1
tran 20n 51u 0 200n
wrdata standby.txt v(ena) v(vddc) i(vdda) i(vrefha) i(vrefla) i(vrxa) i(vmida) i(vddc) i(vrefhc) i(vreflc) i(vrxc) i(vmidc)
rusage time
.endc
.end
