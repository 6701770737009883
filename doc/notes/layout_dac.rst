DAC layout: string order, first draws, extraction cost and coupling
===================================================================

1 String array
--------------

The 128 segments (res_high_po_5p73, l = 2.7 um) are drawn alike in one
array of 16 rows by 8 columns, each along x with its lower tap at the
left head, so current flows the same way in every segment. A row holds
one group of eight, and its nine taps run on met2 tracks over the row
to the switch banks at the right. The tracks cover every real segment
the same way.

A linear gradient of sheet resistance adds to each tap the running sum
of its segments' offsets from the array centre. In string order that sum
reaches 8 column pitches within a group and 32 row pitches across the
groups. The orders in the script keep them to 2 and 4 (and the
quadratic sums to 4 and 18 pitches squared), so a gradient's INL falls
by four along the rows and by eight across them. Every row has the same
column order, so a gradient along the rows repeats one small sawtooth in
each group.

=============  ======================================  =================
Order          Position                                Largest sum
=============  ======================================  =================
Columns        tap 0 to 7 of a group in columns        2 pitches
               2, 7, 3, 1, 6, 4, 0, 5
Rows           group 0 to 15 in rows 4, 14, 3, 9, 11,  4 pitches
               0, 12, 5, 6, 15, 7, 1, 8, 13, 2, 10
=============  ======================================  =================

A dummy column lies at each side and a dummy row at each end, so every
real segment has neighbours on all sides. Both heads of every dummy are
tied on met1 to the array's VSS ring, and LVS drops them as shorted
devices. With the string out of order, a group's top tap reaches the
next group's bottom tap on a met3 line left of the array, where no other
track passes.

The tap error over all codes, against the endpoint line of VDAC, is
2.3e-5 LSB at tt, 3.0e-5 at slow and 1.4e-4 at fast (`signoff run
signoff/duira_dac.toml`, extracted layout). Against the line between
the reference pins it is 0.038, 0.048 and 0.034 LSB, the end switches'
drop, which the channel's endpoint fit takes out as gain and offset.

2 Column lines shorted to the group wires
-----------------------------------------

The first draw failed LVS with three nets too few. The tap gates' met3
lines turned onto met4 at heights counted down from just above the
banks, so the lower turns fell into the top group rows and shorted the
column lines to the group wires there. The turns now start above the
banks' rings and count upwards.

3 Wide shields too close to the gate pads
-----------------------------------------

The met3 shields over the bank tracks are 5.7 um high, and a met3 shape
wider than 3 um needs 0.4 um to its neighbours (met3.3c and met3.3d in
Magic, m3.3cd in KLayout). They sat 0.3 um from the gate pads and from
the previous row's group wire. Each shield now ends 0.4 um from both.

4 Extraction cost in the channel benches
----------------------------------------

The first layout extracted with 7643 capacitors, 7359 of them between
two signal nets, against 341 for the whole CCII core. Magic's extraction
keeps every coupled pair, however small (half of them are under 0.1 fF),
and each pair is one more element that ngspice loads at every Newton
iteration. In a cycle run at tt the matrix load took 63 s against 42 s
with only the 284 capacitors to VSS kept, for the same 17,000
iterations, and the factorisation twice as long.

Most pairs came from crossings: tap tracks under the join lines (1084
pairs between taps of different groups), the tap gates' lines over the
tap tracks (1695) and the bank wires across the logic channel. The join
lines now lie left of the array, where only the two tracks that each
line joins reach them, the tap tracks in the banks run under met3
shields on VREFL and VREFH with the gate and VDAC lines on met4 above,
and the logic channel's lines are ordered so that a bank wire crosses
few lines. That leaves 6064 capacitors. Magic still couples the gate
lines to the tap tracks through the shields' edges, at about 0.003 fF a
pair, so those 1591 pairs remain.

The table gives the channel benches at tt with the DAC's extraction
beside the same runs with the DAC as a schematic (`signoff sim` on
signoff/duira.toml and on a copy with the DAC's layout key removed, run
two at a time on a shared machine; the CCII core extracted in both).

===========================  ==================  ==================
Run at tt                    DAC schematic       DAC extracted
===========================  ==================  ==================
cycle, analysis time         50 s                78 s
cycle, settle                0.0092 LSB          0.0093 LSB
cycle, charge                -0.124 %            -0.128 %
inl, analysis time           114 s               356 s
inl, INL                     -0.0342 to 0.0116   -0.0342 to 0.0115
===========================  ==================  ==================

At slow the inl bench on the DAC's extraction gives -0.0580 to 0 LSB
at mid-supply, and at fast -0.0875 to 0.0586 LSB over the three
electrode levels (analysis 335 s and 334 s). The CI run of c64de43,
with the DAC as a schematic, gave -0.058 to 0 and -0.0874 to 0.0591.

The figures agree within 0.004 % of charge and 0.0005 LSB, but the
extraction adds about 28 s to each of the cycle bench's 33 runs and
about 240 s to each of the three inl runs, roughly 27 CPU-minutes in
all on a machine of this speed. The CI run of c64de43 took
63.6 CPU-minutes and that of 1099f0f 82.0 on the same work, so the
budget of 100 CPU-minutes no longer holds with margin.

5 Coupling between signal nets
------------------------------

Magic's extraction style in the SKY130 technology file (extract
section) sets a side halo and a fringe shield halo of 8 um. Two nets
on different planes couple wherever their shapes lie within 8 um of
each other, unless a shape on a plane between them covers the whole
path. On one plane an edge couples only to the nearest shape it faces.
A met3 shield therefore removes a pair only if it covers the met2 track
for 8 um on both sides of the met4 line above it, and any narrower
shield leaves a pair of a few aF.

Three changes in the banks and the array act on this:

* The nlvt switches are 2.5 um wide and sat at the bottom of a row, so
  their gates ran as bare poly under the upper five tracks. A gate over
  diffusion does not couple to the track above it, so the nlvt
  diffusion now ends 0.1 um below the top of the tracks, as the 5 um
  pfet diffusion nearly does.
* A met2 strip on VSS lies between every two group rows, from the join
  lines to the pfet bank's ring, and meets the string's ring on both
  sides. It faces the top track of one row and the bottom track of the
  next, so they no longer couple to each other.
* Above the gate pads each bank's met3 shield reaches up to the next
  row's, left of the group gate, so the column lines see the tracks
  through a band of 1.4 um (nlvt) or 2.1 um (pfet) per row.

The table gives the signal pairs of the DAC's extraction before and
after these changes (`signoff extract signoff/duira_dac.toml
duira_dac`, pairs whose nodes are both other than VSS, VDD, VREFH and
VREFL, net indices dropped).

=====================  ==========  ==========
Pairs                  Before      After
=====================  ==========  ==========
column-t               1016        620
columnb-t              575         575
t-t                    906         729
bus-t                  246         127
group-t                246         246
other                  2206        2205
all signal pairs       5195        4502
all capacitors         6064        5375
=====================  ==========  ==========

The remaining pairs follow from the floorplan. Every track of a row
passes within 8 um of every switch in both banks and of the nlvt VDAC
strip, so the nine taps of a row couple to each other, to the bus and
to every column line, and the column lines are shared by all sixteen
rows (560 of the t-t pairs are within one group). In the logic channel
each group row wire crosses the lines of every group farther from the
banks, and the sixteen group and sixteen inverted group nets couple in
all 496 combinations. Removing these pairs needs a different floorplan,
for example the switches placed beside the string rows with each row's
tracks enclosed by shields on met1 and met3, and each group's decoder
beside its bank row.

On the shared machine the analysis time of one run varies by more
than the change itself, so the run deck of `signoff sim
signoff/duira.toml cycle --corner tt --samples 0` was rerun in ngspice
two at a time, the earlier and the new extraction beside each other.
They took 44.5 s and 42.5 s, then 44.0 s and 40.1 s. The deck with the DAC as a schematic took 43.3 s beside 64.2 s
for the earlier extraction and 26.6 s beside 51.1 s for the new one.
The inl bench at tt took 286 s beside a cycle run on the new
extraction (`signoff sim signoff/duira.toml inl --corner tt`), against
356 s before. Settle (0.0086 LSB), charge (-0.127 %) and INL (-0.0342
to 0.0115 LSB) are unchanged within 0.001 LSB and 0.002 %, and the tap
error stays at 2.3e-5 to 1.4e-4 LSB over the three corners (`signoff
run signoff/duira_dac.toml`). The budget problem of section 4 is not
solved by these changes.
