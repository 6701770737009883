Model bench decks too slow, and figure lines broken by ngspice's messages
=========================================================================

The first block deck of the model bench held the DAC and the CCII core
together, with the DAC parked at code 64 and the follower driven from an
ideal source. Every operating point then needed dynamic gmin stepping at
about 2 s, and the deck took 104 s of analysis at tt. The DAC's
transmission gates at zero drain-source voltage are the cause already
described in the note on operating points of the whole channel. The DAC
and the core are now simulated in separate decks. The DAC alone solves
its operating point directly, and the core alone needs gmin stepping at
about 0.3 s a point.

A deck that held 24 copies of the DAC for the string's mismatch ran into
the bench's 600 s limit a run. By then its control loop, which read each
of the 3,072 taps by name into a vector of its own, had printed the taps
of ten copies; the one-copy deck reads its 127 taps in well under a
second. The string draws are now four separate runs of the one-copy deck,
each with its own seed, which give 508 segments for the spread.

ngspice writes its analysis messages to standard error while the figures
go to standard output. With both streams in one file a message landed in
the middle of a figure line, and vgp_127 was read as gp_127, so the figure
went missing. The bench now keeps the two streams in separate files, reads
figures from standard output only, and fails on an error line in either.

Electrode deck stalled under KLU
--------------------------------

The model bench's transient of the whole channel into the electrode
model first took the cycle bench's options (Gear with KLU). Under the
model bench's HSPICE mode it ran at a few nanoseconds of simulated time a
second once the first code edge had passed, and the bench's 300 s limit
stopped it; 12 us took longer than 150 s where 5 us took 3 s. With the
default sparse solver and the same Gear method the 215 us deck takes
21 s at tt on the schematic and 20 s on the extraction, so the deck keeps
the default solver.

Several mismatch draws in one deck on the extraction
----------------------------------------------------

The mismatch draws were put eight core instances to a deck, so that 96
draws load the kit twelve times rather than 96. On the schematic a deck
took 4 to 7 s. On the capacitance-only extraction it took 74 to 87 s,
because the extraction holds every finger and dummy as a device of its
own (about 560 devices a core against about 50), and the model bench took
1,028 CPU-seconds at tt. The draws are operating points, at which the
extracted capacitances carry no current, so the draw decks take the
core's schematic in place of its extraction, with the rest of the netlist
unchanged. With twelve decks of eight and thirteen core codes the bench
takes 114, 127 and 98 CPU-seconds at tt, slow and fast with the kept
core extracted (runs real-model-CORNER of this work), against the three
CPU-minutes that a corner is allowed.
