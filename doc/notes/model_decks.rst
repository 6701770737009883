Model bench decks too slow, and figure lines broken by ngspice's messages
========================================================================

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
