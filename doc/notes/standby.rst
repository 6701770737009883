Standby between pulses
======================

1 Design
--------

EN high runs the channel as before. EN low puts it in standby, where
every current of the channel is off except leakage, from VDD and from the
references alike.

- The bias holds its core at the zero-current state and every bias line
  at the rail that turns its devices off. Its start-up is gated by EN, so
  it acts on every rise of EN as on a supply ramp.
- The follower clamps each gate of its second stage, its class-AB
  control and its fold sources, and discharges both compensation
  capacitors through the push and pull clamps. The output devices and
  their Z copies are held off through GP, GN, VCPO and VCNO. The clamps
  are 0.5 um long, above the minimum, to leak less into push and pull
  when active. X is left unclamped, since RX holds it at VRX with no
  current.
- Some nodes of the follower are not clamped, by design: the pair's
  drains and tail (d1, d2, tail), the selector's source sm and the
  cascode sources pox, nox, poz and noz. Every device on them is off in
  standby, so they float and drift on leakage. Floating, the cascode
  sources hold their cascodes off at negative Vgs. Clamped, the cascodes
  would sit at Vgs = 0 and pass their off-current into X and RX (pox,
  nox) or into ELEC (poz, noz). Their drift sets how long the ELEC
  leakage takes to settle (section 3).
- The DAC opens its string at both ends. Its bit buffers and decoders
  stay powered and hold code 64, on pfets 0.35 um long that leak little.
- The shorting switch needs no bias, so SHORT still ties ELEC to VMID in
  standby.

2 DAC end switches
------------------

Each end of the string has a transmission gate. The top one conducts
mostly through its pfet, at 1.3 V of source-gate voltage, and the bottom
one mostly through its nfet_01v8_lvt, at VDD - 0.8 V. Both carry the
string current of about 17 uA, so the middle tap moves by half their
difference in resistance times that current. The resistance common to
both is a gain error of both phases alike.

The first sizes (nfet 40 um, pfet 80 um) gave 71 Ohm at the top and
40 Ohm at the bottom at tt, and the middle tap sat 262 uV below the
references' middle, which moved the nominal cycle's charge from about
-0.1 % to -0.34 %. A sweep of both widths at the three corners showed
that the ratio of the two resistances moves with the corner, mostly with
the supply that drives the bottom nfet, so no ratio cancels the offset
everywhere and only width shrinks what is left. The gates are now
200 um (nfet, two fingers) and 640 um (pfet, four fingers) at
l = 0.15 um, with the ratio set between the slow corner and the other
two.

The block bench dac_mid (benches/blocks/blocks.toml) holds codes 64, 1
and 127 with the references at 1.3 V and 0.8 V through 100 Ohm. The
figures below are from ``signoff sim benches/blocks/blocks.toml dac_mid
--corner C``, schematic DAC.

========================  =========  =========  =========
Figure                    tt         slow       fast
========================  =========  =========  =========
Middle tap offset, uV     -8         +12        -7
Top switch, Ohm           8.85       10.7       6.93
Bottom switch, Ohm        7.95       12.2       6.18
Anodic gain error, %      -0.745     -0.687     -0.829
Cathodic gain error, %    -0.745     -0.683     -0.830
========================  =========  =========  =========

Most of the gain error comes from the benches' 100 Ohm reference
sources. The two phases differ by at most 0.0035 %.

With these switches the nominal cycle's charge is back at -0.112 %
(``signoff sim signoff/duira.toml cycle --corner tt --samples 0``,
extracted CCII core, EN held high as the cycle bench of this tree does).

3 Benches and rows
------------------

The three rows are the project's own and hold at every corner on the
extracted CCII core.

- standby (standby_ua, at most 1 uA). Two channels run in one deck. One
  starts at code 127 with SHORT low from its running operating point,
  moves to code 64 with SHORT high at 10 us and has EN lowered 1 us
  later, one clock after SHORT, as the sequencer does it. The other
  powers up in 1 us with EN low, code 64 and SHORT high. Both carry the
  electrode model, returned to the channel's own VMID source, so the
  charge that the pulse left on the electrode flows back through the
  closed switch without passing that source. Each current from VDD,
  VREFH, VREFL, VRX and VMID is averaged over the last 20 us of the
  51 us run, and the figure is the largest of the ten. A gate left
  unclamped that holds its level on a compensation capacitor keeps its
  current through that window.
- wake (wake_us, at most 15 us). Codes 1 and 127 each drive 1 kOhm to
  mid-supply. The reference currents come from an operating point with
  EN high. The transient powers up with EN low, raises EN at 5 us,
  lowers it at 30 us and raises it again at 40 us. The figure is the
  latest time, over both codes and both rises, at which the current
  enters its 1 LSB band for good. A current that is not in its band when
  the window ends is given the whole window (about 25 us), so a bias that
  never starts fails. The second rise shows the start-up acting after a
  sleep of 10 us. A wake after a sleep of 20 ms, a period at 50 Hz, is
  run outside CI (section 5).
- leak (standby_leak_na, at most 1 nA). Four channels run in one deck,
  with SHORT low throughout and ELEC held at 0.5 V and at VDD - 0.5 V
  through 1 kOhm. Two start at code 127 from their running operating
  point, move to code 64 at 10 us and have EN lowered 1 us later. The
  other two power up in 1 us with EN low at code 64. The run lasts 2 ms
  at a step bound of 10 us. Each ELEC current is averaged over the last
  0.5 ms, and must lie within 5 % of itself or 0.01 nA (1 % of the
  limit) of its mean over the 0.5 ms before, otherwise the bench gives
  no figure and the row fails. The figure is the largest of the four.
  The bench also prints the time from EN falling to both currents after
  the pulse staying under 1 nA.

4 Failures met
--------------

DAC decoder leakage. With its bit buffers and decoders on VDD, the DAC
drew 2.7 uA from VDD in standby at the fast corner and code 64, through
the minimum-length pfets of the logic (70 nA/um at the fast corner and
85 C, against 3.4 pA/um at 0.35 um, from an operating point of single
devices run by hand). The first fix ran the logic from a node behind a
pfet header (40 um by 0.5 um) that EN opened. A DAC-only deck at the fast
corner (EN low, code 64, run by hand) read 2.67 uA without the header and
0.70 nA with it. After a wake, though, the decoder's stack nodes sat at
other levels than after power-up, which they keep for a long time at the
slow corner, and the cycle bench crawled there. The main cause proved to
be the KLU solver (note 'Cycle bench with the sequencer's enable'). The
header was taken out all the same, so that the decoder's state does not
depend on the history, and the logic's pfets are now
0.35 um long, so the decoder stays powered and holds its code through
standby. The standby bench then read 0.0837 uA at fast, as with the header
(``signoff sim signoff/duira.toml standby --corner fast``).

Middle tap offset. Section 2 gives the cause and the fix.

Leakage read too early. The leak bench first powered up in standby and
read the ELEC current over 20 to 40 us, while the floating nodes of
section 1 still moved, and it never ran after a pulse. It gave 0.181 nA
at fast (CI run of 6642594), where the present deck run to 20 ms reads
0.268 and 0.309 nA at the two electrode levels, steady within 0.1 % from
1 ms on, after a pulse and from power-up alike. After a full-scale
anodic phase with SHORT open the current falls roughly as 1/t, at tt
8.0 nA 1 us after EN falls, 1.2 nA after 9 us and 0.16 nA after 89 us.
The bench now runs both cases and reads the last 0.5 ms of 2 ms, with a
check that the current has stopped moving (section 3).

5 Results
---------

The table gives each row's figure at the three corners, with the
capacitance-only extraction of the redrawn CCII core and the bias, DAC
and shorting switch as schematics. The figures come from the CI run of
1099f0f (``.ci/run`` on a clean clone, 2026-12-25), where the three
benches run KLU at a pivot threshold of 0.1. The standby and leak
figures are those that ``signoff sim signoff/duira.toml BENCH --corner
C`` gave on the tree of the leak and VMID repairs, before that solver
change; the wake bench gave 8.31, 11.8 and 5.69 us in the CI run of
6642594, under the default solver.

======================  =======  =====  =======  =======  =======
Row                     Bench    Limit  tt       slow     fast
======================  =======  =====  =======  =======  =======
standby_ua (uA)         standby  1      0.00124  0.00122  0.0837
wake_us (us)            wake     15     8.38     11.8     5.70
standby_leak_na (nA)    leak     1      0.0163   0.0126   0.309
======================  =======  =====  =======  =======  =======

At the fast corner the standby current is leakage from VDD, 84 nA in both
ways. VMID carries at most 0.73 nA, after the pulse at fast. The two wakes
differ by less than 0.1 us at every corner (slow: 10.8 and 11.8 us for
codes 1 and 127 after power-up, 10.8 and 11.8 us after the sleep).

The leak bench's figures split as below (nA for the currents, us for the
time to 1 nA).

=================================================  =======  =======  =======
Figure                                             tt       slow     fast
=================================================  =======  =======  =======
Steady ELEC current after a pulse                  0.0163   0.0126   0.309
Steady ELEC current from power-up                  0.0102   0.0102   0.308
Time from EN falling to under 1 nA, after a pulse  15.5     12.0     18.9
=================================================  =======  =======  =======

Only the fast corner's figure is steady in full within the 2 ms. At tt
and slow the current still falls by a few pA in the last millisecond,
within the check's 0.01 nA. The same deck run by hand to 20 ms (its
tran line changed, ``signoff sim`` with a copy of the configuration)
reads 0.0096 nA at tt, where the current has settled from about 10 ms,
and 0.0107 nA at slow. The 2 ms figure therefore lies above the settled
value, and the 20 ms run at fast reads the same 0.309 nA as the 2 ms
one.

A wake after a 20 ms sleep, a period at 50 Hz, was run outside CI with
``make wake-sleep`` (benches/sleep.toml and benches/wake_sleep.sp, the
wake bench with its second rise moved to 20.03 ms and the step bounded
at 10 us, extracted core). The table gives the wake times for codes 1
and 127. The first rise, after power-up, gauges the coarse step against
the wake bench's 100 ns bound (8.31, 11.8 and 5.69 us at tt, slow and
fast, the later of the two codes, in the CI run of 6642594 under the
default solver; 8.38, 11.8 and 5.70 us in that of 1099f0f under KLU). The tt run is the one that the make
target repeats; slow and fast were run by hand with ``signoff sim
benches/sleep.toml wake_sleep --corner C``.

=========  ==========================  ===========================
Corner     After power-up (us)         After the 20 ms sleep (us)
=========  ==========================  ===========================
tt         7.56 and 8.38               7.54 and 8.31
slow       10.78 and 12.12             10.76 and 12.10
fast       5.17 and 5.75               5.19 and 5.84
=========  ==========================  ===========================

The long sleep moves the wake by under 0.1 us at every corner, so the
10 us sleep of the wake bench stands for it.

6 Planted fault
---------------

The patch tests/faults/follower_push_clamp_missing.patch leaves the push
clamp xkpu out of the follower and of the drawn core. After the pulse,
push keeps its level on its compensation capacitor, the push driver and
its replica stay on against the clamps on GP and VCPO, and the standby
bench read 19.5 uA from VDD at tt against 1.0 nA from power-up, so
standby_ua fails. It read 21.7 uA at slow and 25.1 uA at fast. The patch
was applied to a copy of the tree, the core redrawn there with
``make layout``, and the bench run at one corner at a time. The faults
check of ``signoff run`` was not run to its end here, because it first
reruns the whole specification on a clean copy.
