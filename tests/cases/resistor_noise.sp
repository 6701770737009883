resistor noise: thermal noise of the width-specific res_high_po cells

* ----------------------------------------------------------------
* resistor_noise.sp  known answer: 4kT/R of the kit's string and bias resistors
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Include
* ----------------------------------------------------------------
* $PDK_ROOT is put in by the test, since ngspice does not expand it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* ----------------------------------------------------------------
* Force
* ----------------------------------------------------------------
* 1 uA into each resistor, so its resistance in kOhm reads as V in mV
isegment 0 segment dc 1u ac 1
ibias    0 bias    dc 1u ac 1
isilent  0 silent  dc 1u ac 1

* ----------------------------------------------------------------
* DUT
* ----------------------------------------------------------------
* DAC string segment and bias resistor, as in the cells
xsegment segment 0 0 sky130_fd_pr__res_high_po_5p73 l=2.7
xbias    bias    0 0 sky130_fd_pr__res_high_po_0p35 l=50.2
* noiseless reference
rsilent  silent  0 10k noisy=0

.control
set num_threads=1
op
let rsegment = v(segment)/1u
let rbias = v(bias)/1u
let rsilent = v(silent)/1u
echo "r_segment = $&rsegment"
echo "r_bias = $&rbias"
echo "r_silent = $&rsilent"

* white density from the total over 1 kHz to 2 kHz
foreach node segment bias silent
  noise v($node) i$node lin 2 1k 2k
  let density = onoise_total/sqrt(1k)
  echo "density_$node = $&density"
end
.endc
.end
