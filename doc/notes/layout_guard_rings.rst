Guard rings tied on one side
============================

The first drawn core passed DRC and LVS, but each guard ring had mcon and
met1 on its bottom side alone. The other three sides reached the rail
through 0.6 um of li1 at 12.8 Ohm/sq, about 940 Ohm at the middle of the
top side of the xpox, xpoz and xdp row, 530 Ohm on the xpcx and xpcz row
and 400 Ohm on the xncx and xncz row (estimates from the li1 sheet
resistance). The drains of xpcz and xncz are ELEC, the one node of the
core that leaves the chip, and each row sat in a single majority-carrier
ring. An electrode driven past a rail injects carriers that such a ring
collects poorly. DRC could not see it, because Magic's latch-up reach is
counted from the licon cuts, which every side had.

Every ring now carries licon, li1, mcon and met1 on all four sides, and
its bottom and top sides are strapped on met2 to the rail column, with
via1 along their length. Gate straps and the resistor ends leave their
rows on met2 to cross the rings' met1. From the drawn widths and the
0.125 Ohm/sq of met1 and met2, the middle of the top side of the xpox row
now sits about 9 Ohm from the VDD column.

Two collecting rings were added. The xpcx and xpcz row has a p+ ring on
VSS 1.1 um outside its n-well, and the xncx and xncz row has an n+ ring on
VDD in a ring of n-well, 1.1 um outside its p+ ring. The core grows from
180 x 237 um to 180 x 243 um.

A test on the built GDS (tests/test_layout.py) checks that every tap is a
closed ring tied to its rail, that licon and mcon over li1 and met1 run
along every side with at most 1 um between cuts, and that every piece of
ELEC's diffusion lies inside one n+ ring on VDD and one p+ ring on VSS.
Run on the first layout, it fails, since that layout has 12 rings where
the test expects 14. With the count set aside, it still fails on the
missing met1 of the first side it checks and on ELEC's single ring. `signoff run signoff/duira_ccii.toml` passes
DRC, LVS and the z_copy row on the new layout.
