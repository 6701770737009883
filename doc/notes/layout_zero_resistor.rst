Zero resistors at a standard width
==================================

The series resistors of the compensation, xrzu and xrzl, were drawn as
res_high_po of w = 1 and l = 11, which is not one of the kit's standard
widths. They now use the 1.41 um width. Magic extracts a resistor of a
standard width as its width-specific model (res_high_po_1p41), which at
the same size reads 1.7 % above the generic res_high_po of w = 1.41. A
first length of 15.97 um, set on the generic model, was extracted as a
res_high_po_1p41 of 3.94 kOhm against 3.87 kOhm before.

The cell now names res_high_po_1p41 itself, like the resistors of the DAC
and the bias, and both the cell and the layout use l = 15.675 um. A
standalone ngspice deck on the kit's tt models gives 3.868 kOhm for it
against 3.868 kOhm for the former resistor, 3.822 against 3.829 kOhm at
0 °C and 3.988 against 3.991 kOhm at 85 °C, so the zero stays near
5.7 MHz with the 7.2 pF capacitors.
