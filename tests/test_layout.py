# ----------------------------------------------------------------
# test_layout.py  guard rings of the drawn blocks
# ----------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20),
}
LABELS = [(68, 5), (69, 5), (70, 5)]

# largest step between contacts along a ring side, and from its ends (um)
CONTACT_STEP = 1.0

# Each block: its ELEC net (None where ELEC does not reach it), the
# fewest rings it must hold, and the rails that its n+ and p+ rings may
# reach.
BLOCKS = {
    # one a row, the resistors' included, and two collecting rings
    "duira_ccii": {"elec": "Z", "rings": 14, "n": {"VDD"}, "p": {"VSS"}},
    # the inverter's two rows, and the switch's rows in two rings each
    "duira_short": {"elec": "ELEC", "rings": 6, "n": {"VDD"}, "p": {"VSS"}},
    # five rows and the resistor's substrate ring
    "duira_bias": {"elec": None, "rings": 6, "n": {"VDD"}, "p": {"VSS"}},
    # one substrate ring around RX and its dummies
    "duira_rx": {"elec": None, "rings": 1, "n": set(), "p": {"VSS"}},
    # string, both banks (the deep n-well's two), and one a logic row
    "duira_dac": {"elec": None, "rings": 14, "n": {"VDD", "VREFH"}, "p": {"VSS", "VREFL"}},
}


# ----------------------------------------------------------------
# Build and read
# ----------------------------------------------------------------

BUILT = {}


def build(name, folder):
    """Draw a block and read back its layers and connectivity, once a session."""
    if name not in BUILT:
        BUILT[name] = draw(name, folder)
    return BUILT[name]


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def block(request, tmp_path_factory):
    return build(request.param, tmp_path_factory.mktemp("layout"))


@pytest.fixture(scope="module", params=sorted(name for name in BLOCKS if BLOCKS[name]["elec"]))
def elec_block(request, tmp_path_factory):
    return build(request.param, tmp_path_factory.mktemp("layout"))


def draw(name, folder):
    gds = folder / f"{name}.gds"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    script = ROOT / "layout" / f"{name}.py"
    result = subprocess.run([python, str(script), str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert gds.is_file(), "the layout script wrote no GDS"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    regions = {name: db.Region(top.begin_shapes_rec(layout.layer(*numbers))) for name, numbers in LAYERS.items()}

    # connectivity from the diffusion and the taps up to the labelled met3 columns
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in LAYERS if name not in ("poly", "nsdm", "psdm", "nwell")}
    poly = l2n.make_layer(layout.layer(*LAYERS["poly"]), "poly")
    source_drain = conductors["diff"] - poly
    l2n.register(source_drain, "source_drain")
    labels = [l2n.make_text_layer(layout.layer(*label), f"labels{number}") for number, label in enumerate(LABELS)]
    chain = [source_drain, conductors["licon"], conductors["li1"], conductors["mcon"], conductors["met1"],
             conductors["via1"], conductors["met2"], conductors["via2"], conductors["met3"]]
    for layer in chain + [conductors["tap"]]:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(conductors["tap"], conductors["licon"])
    for metal, text in zip(("met1", "met2", "met3"), labels):
        l2n.connect(conductors[metal], text)
    l2n.extract_netlist()

    # the layout must outlive the regions and the netlist drawn from it
    return {"name": name, **BLOCKS[name], "layout": layout, "regions": regions, "l2n": l2n,
            "tap": conductors["tap"], "source_drain": source_drain}


def rings_of(block):
    """Each tap ring as (polygon, hole box, kind, net name)."""
    regions = block["regions"]
    rings = []
    for polygon in regions["tap"].merged().each():
        assert polygon.holes() == 1, f"tap at {polygon.bbox()} is not a closed ring"
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        piece = db.Region(polygon)
        kind = "n" if not (piece & regions["nsdm"]).is_empty() else "p"
        outer = polygon.bbox()
        probe = db.Point((outer.left + outer.right) // 2, (outer.bottom + hole.bottom) // 2)
        net = block["l2n"].probe_net(block["tap"], probe)
        rings.append((polygon, hole, kind, net.expanded_name() if net else None))
    assert len(rings) >= block["rings"], f"only {len(rings)} guard rings"
    return rings


def sides(polygon, hole):
    """The four sides of a ring, with the axis that runs along each."""
    outer = polygon.bbox()
    return [
        (db.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x"),
        (db.Box(outer.left, hole.top, outer.right, outer.top), "x"),
        (db.Box(outer.left, hole.bottom, hole.left, hole.top), "y"),
        (db.Box(hole.right, hole.bottom, outer.right, hole.top), "y"),
    ]


def largest_step(cuts, side, axis, dbu):
    """Largest distance between neighbouring cuts along a side, ends included, in um."""
    if axis == "x":
        ends = (side.left, side.right)
        centres = sorted(cut.bbox().center().x for cut in cuts.each())
    else:
        ends = (side.bottom, side.top)
        centres = sorted(cut.bbox().center().y for cut in cuts.each())
    if not centres:
        return float("inf")
    points = [ends[0]] + centres + [ends[1]]
    return max(b - a for a, b in zip(points, points[1:])) * dbu


# ----------------------------------------------------------------
# Tests
# ----------------------------------------------------------------

def test_every_tap_is_a_tied_ring(block):
    for polygon, _, kind, net in rings_of(block):
        assert net in block[kind], f"{kind}+ ring at {polygon.bbox()} is on {net}"
        if kind == "n":
            assert (db.Region(polygon) - block["regions"]["nwell"]).is_empty(), f"n+ ring at {polygon.bbox()} out of n-well"


def test_every_ring_side_carries_metal_contacts(block):
    regions = block["regions"]
    dbu = 0.001
    for polygon, hole, _, _ in rings_of(block):
        for side, axis in sides(polygon, hole):
            area = db.Region(side)
            where = f"ring side {side}"
            assert (area - regions["li1"]).is_empty(), f"{where}: li1 does not cover it"
            assert (area - regions["met1"]).is_empty(), f"{where}: met1 does not cover it"
            licon = regions["licon"] & area
            mcon = regions["mcon"] & area
            assert (mcon - regions["li1"]).is_empty(), f"{where}: mcon off li1"
            assert largest_step(licon, side, axis, dbu) <= CONTACT_STEP, f"{where}: licon gap"
            assert largest_step(mcon, side, axis, dbu) <= CONTACT_STEP, f"{where}: mcon gap"


def test_elec_diffusion_lies_in_two_rings(elec_block):
    block = elec_block
    l2n = block["l2n"]
    circuit = l2n.netlist().circuit_by_name(block["name"])
    net = circuit.net_by_name(block["elec"])
    assert net is not None, "no ELEC net in the layout"
    diffusion = l2n.shapes_of_net(net, block["source_drain"], True)
    regions = block["regions"]

    # the drains of both the source and the sink copy
    assert not (diffusion & regions["psdm"]).is_empty()
    assert not (diffusion & regions["nsdm"]).is_empty()

    rings = rings_of(block)
    for piece in diffusion.each():
        around = [(kind, net) for _, hole, kind, net in rings if piece.bbox().inside(hole)]
        assert sorted(around) == [("n", "VDD"), ("p", "VSS")], f"ELEC diffusion at {piece.bbox()} lies in {around}"
