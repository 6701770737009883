Noise of the width-specific res_high_po cells
=============================================

The kit notes and the review of the first cut (R3-4) say that the
width-specific res_high_po cells (res_high_po_0p35 to res_high_po_5p73)
make no noise in .noise, since their resistance is written as a voltage
expression. On this machine (ngspice-45 and the kit under $PDK_ROOT) that
does not hold. The known-answer deck tests/cases/resistor_noise.sp, run by
tests/test_resistor_noise.py at tt, gives 1.934e-9 V/rtHz for a
res_high_po_5p73 of l = 2.7 (225.7 Ohm, whose 4kT/R at 27 degC is
1.934e-9) and 2.905e-8 V/rtHz for a res_high_po_0p35 of l = 50.2
(50.9 kOhm), each within 3 % of its thermal value, while a resistor with
noisy=0 reads zero. The cells wrap the generic model, whose two resistors
(body and head) make thermal noise.

Bench-side 4kT/R generators for the string and the bias resistor would
therefore count their noise twice, and none were added. Instead the noise
bench reads the string's 128 segments and the bias resistor by name from
the .noise summary, stops if either share is missing or zero, and prints
them with the RX floor. In the whole run of the README's results (tt,
extracted core) code 127 gave a string share of 0.24 nA, a bias resistor
share of 0.12 nA and an RX floor of 0.81 nA in a total of 6.1 nA, and
code 1 the same shares in a total of 10.0 nA.

The test also checks that the comparison fails for half or double the
resistance and for a silent resistor, so a kit or simulator under which
these cells went silent would fail it.
