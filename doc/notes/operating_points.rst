Operating points of the whole channel need gmin stepping
========================================================

Every operating point of the channel, and every point of a DC sweep,
failed plain Newton iteration and was solved by dynamic gmin stepping, at
about 2 s a point with the DAC in the circuit. The compliance bench spent
98 s of its run on 46 sweep points, and the inl bench walked its codes in a
transient staircase to avoid 381 such points.

The first cause named here, the DAC's pfet_01v8 transmission gates at zero
drain-source voltage, was wrong. Copies of the compliance deck at tt
(extracted core) stepped the electrode source by 1 uV between points, and
every point still needed gmin stepping with the pfet switches removed, with
the nfet switches removed and with an ideal source in place of VDAC. The
bias cell alone did the same, while its wide-swing stack alone, and a
single diode-connected device, did not. The same bias deck run without the
simulator's HSPICE compatibility mode (the sign-off tool sets
``ngbehavior=hsa`` for the SKY130 models) converged directly at every sweep
point and gave the same node voltages to seven digits.

The cause is the simulator, not the circuit. Under HSPICE compatibility
ngspice runs its whole operating-point procedure at each point of a DC
sweep, starting from zero, instead of iterating from the last point. A
circuit with several feedback loops and a start-up branch rarely converges
from zero by plain Newton, so gmin stepping runs at every point. Setting
the mode again in the control section does not change it.

Fix: no bench uses a DC sweep or a series of operating points over a
swept quantity. The compliance bench walks its 25 electrode levels at each
code in one transient, 1 us a level, where each time point starts from the
last. At tt it gave 0.0688 and 0.1235 % against 0.0688 and 0.1235 % from
the sweep, in 15 s of analysis instead of 98 s. The inl bench already
walks its codes the same way. The benches that need one or three
operating points (loop, noise, ccii, startup) keep them.
