Drive start-up measured from the supply's 90 % point
====================================================

The startup bench runs the channel at code 127 and judges the time for
the drive current to stay within 1 LSB of its running value after each
supply ramp (own row startup_drive, at most 20 us). Its first version
counted from VDD at 90 %, as the bias figure does. In the first CI run of
this change it read 71.9 us at slow after the 1 ms ramp (7.8 us at tt,
5.3 us at fast, 11.5 us at slow after the 1 us ramp).

Cause: the slow corner's supply is 1.7 V, the bottom of the range, and
at code 127 the source copy and its cascode need nearly all of it (Vds -
Vdsat of 68 to 120 mV at 1.7 V, make margins). Below 1.7 V the output
stage cannot carry full scale, so during the last 10 % of a 1 ms ramp the
drive current follows the supply and enters its band only as VDD reaches
1.7 V. The follower and the bias had started long before.

Fix: the drive figure counts from VDD at 99.9 % of its final value, the
bottom of the supply range at the slow corner, while the bias figure keeps
its 90 % point. The same runs then read 7.8, 11.4 and 5.3 us after the
1 us ramp at tt, slow and fast, and 0 us after the 1 ms ramp, where the
drive is already in its band when VDD arrives. A follower that stays off
still never enters the band and fails the row.
