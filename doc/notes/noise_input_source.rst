.noise aborted with "too many iterations"
=========================================

The first noise deck named the VREFH source, which had no AC value, as the
noise input. ngspice printed a warning about the missing AC value and then
aborted the analysis with "doAnalyses: Too many iterations without
convergence", which looked like an operating-point failure. Iteration
limits, gmin, rshunt and source stepping all gave the same message.

The input source needs an AC magnitude. With "ac 1" on the VREFH source the
analysis ran at both codes. The integrated output noise is read from the
noise2 plot, which is the current plot right after the analysis.
