Latch-up reach in the tall PMOS rows
====================================

After the finger search was added, Magic's full rules failed the core with
12 markers of LU.3 (P-diff distance to N-tap must be < 15.0 um) along the
middle of the xpcx and xpcz row. KLayout's deck passed the same GDS,
because it does not check this rule.

The row's fingers are 25 um wide (W = 300 um in 12 fingers), and its guard
ring is contacted only on its own four sides. Magic measures the reach from
the ring's contacts, so every point of P-diffusion must lie within 15 um of
a contact. The new order began with an xpcx unit and ended with an xpcz
unit, so the two end dummies sat on pox and poz and added a third gate
strap above the row. The ring's inner height grew to 29.9 um, and a band
through the middle of the diffusion lay more than 15 um from the contacts
below and above it.

The clearance inside each ring is now 0.6 um instead of 1.0 um, and the
gate straps are on a 0.7 um pitch instead of 0.8 um. Among orders of equal
centroid and second moment, the search also takes the one with the fewest
gate straps. The xpcx row's ring now has an inner height of 28.8 um. The
limit is about 29.5 um, so a PMOS row whose fingers are wider than about
25 um, or which needs more straps, must be drawn with more fingers.

Magic counts the reach from the licon cuts of an n-tap, and only through
n-well, so the met1, mcon and met2 that now close every ring in metal do
not change it. The p+ collecting ring outside the xpcx and xpcz well is
not an n-tap and does not count either. Scored at its drawn positions,
the row's best order starts and ends with the same device, so it needs
two gate straps, and its ring's inner height is now 28.1 um (the xpox,
xpoz and xdp row has the same height). Magic's full rules pass on that
layout (`signoff run signoff/duira_ccii.toml`). The limit of about
29.5 um still holds for any later change.
