# ----------------------------------------------------------------------------
# tcr_core.py  matched core drawn with klayout.db
# ----------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "tcr_core.gds"
POSITIONS = ROOT / "build" / "gds" / "tcr_core_positions.json"
PNG = ROOT / "doc" / "tcr_core_layout.png"

# ----------------------------------------------------------------------------
# Devices, as in circuits/tcr_core.sp
# ----------------------------------------------------------------------------
DEVICES = """
name      type      W      L      drain         gate     source
XMTSN     nfet      0.42   0.15   tsel_b        tsel     vss
XMTSP     pfet      0.84   0.15   tsel_b        tsel     vdd
XMTPN     nfet      0.42   0.15   tstep_b       tstep    vss
XMTPP     pfet      0.84   0.15   tstep_b       tstep    vdd

XMP_sA    pfet_lvt  26     10     source_mid_s  vbp      vdd
XMP_sB    pfet_lvt  26     10     source_mid_s  vbp      vdd
XMP_sC    pfet_lvt  26     10     source_mid_s  vbp      vdd
XMP_sD    pfet_lvt  26     10     source_mid_s  vbp      vdd
XMPC_s    pfet_lvt  6      0.5    source_s      vbpc     source_mid_s
XMN_sA    nfet      2      13     sink_mid_s    vbn      vss
XMN_sB    nfet      2      13     sink_mid_s    vbn      vss
XMNC_s    nfet      2      0.5    sink_s        vbnc     sink_mid_s
XMUS_sN   nfet_lvt  0.42   0.15   source_s      up_s     ramp_s
XMUS_sP   pfet_lvt  1.5    0.35   source_s      up_bs    ramp_s
XMDS_sN   nfet_lvt  0.42   0.15   ramp_s        dn_s     sink_s
XMDS_sP   pfet_lvt  1      0.35   ramp_s        dn_bs    sink_s
XMUD_s    nfet      0.42   0.15   source_s      up_bs    vss
XMDD_s    pfet      0.42   0.15   sink_s        dn_s     vdd

XMP_rA    pfet_lvt  26     10     source_mid_r  vbp      vdd
XMP_rB    pfet_lvt  26     10     source_mid_r  vbp      vdd
XMP_rC    pfet_lvt  26     10     source_mid_r  vbp      vdd
XMP_rD    pfet_lvt  26     10     source_mid_r  vbp      vdd
XMPC_r    pfet_lvt  6      0.5    source_r      vbpc     source_mid_r
XMN_rA    nfet      2      13     sink_mid_r    vbn      vss
XMN_rB    nfet      2      13     sink_mid_r    vbn      vss
XMNC_r    nfet      2      0.5    sink_r        vbnc     sink_mid_r
XMUS_rN   nfet_lvt  0.42   0.15   source_r      up_r     ramp_r
XMUS_rP   pfet_lvt  1.5    0.35   source_r      up_br    ramp_r
XMDS_rN   nfet_lvt  0.42   0.15   ramp_r        dn_r     sink_r
XMDS_rP   pfet_lvt  1      0.35   ramp_r        dn_br    sink_r
XMUD_r    nfet      0.42   0.15   source_r      up_br    vss
XMDD_r    pfet      0.42   0.15   sink_r        dn_r     vdd

XMFEN     nfet_lvt  0.7    0.15   ramp_s        tsel_b   elec
XMFEP     pfet_lvt  1.5    0.35   ramp_s        tsel     elec
XMSEN     nfet_lvt  1      0.15   sense_s       tsel_b   elec
XMSEP     pfet_lvt  2      0.35   sense_s       tsel     elec
XMHEN     nfet_lvt  0.42   0.15   elec          tsel     vhold
XMHEP     pfet_lvt  0.42   0.35   elec          tsel_b   vhold
XMFTN     nfet_lvt  0.7    0.15   ramp_s        tsel     plate_test
XMFTP     pfet_lvt  1.5    0.35   ramp_s        tsel_b   plate_test
XMSTN     nfet_lvt  1      0.15   sense_s       tsel     plate_test
XMSTP     pfet_lvt  2      0.35   sense_s       tsel_b   plate_test
XMHTN     nfet_lvt  0.42   0.15   plate_test    tsel_b   vhold
XMHTP     pfet_lvt  0.42   0.35   plate_test    tsel     vhold
XMPSN     nfet_lvt  1      0.15   plate_test    tstep    plate_step
XMPSP     pfet_lvt  2      0.35   plate_test    tstep_b  plate_step
XMHSN     nfet_lvt  0.42   0.15   plate_step    tstep_b  vhold
XMHSP     pfet_lvt  0.42   0.35   plate_step    tstep    vhold
XMPDN     nfet_lvt  1      0.15   plate_test    tstep_b  plate_test
XMPDP     pfet_lvt  2      0.35   plate_test    tstep    plate_test

XMFRN     nfet_lvt  0.7    0.15   ramp_r        vdd      plate_ref
XMFRP     pfet_lvt  1.5    0.35   ramp_r        vss      plate_ref
XMSRN     nfet_lvt  1      0.15   sense_r       vdd      plate_ref
XMSRP     pfet_lvt  2      0.35   sense_r       vss      plate_ref
XMFDN     nfet_lvt  0.7    0.15   ramp_r        vss      vhold
XMFDP     pfet_lvt  1.5    0.35   ramp_r        vdd      vhold
XMSDN     nfet_lvt  1      0.15   sense_r       vss      vhold
XMSDP     pfet_lvt  2      0.35   sense_r       vdd      vhold
XMHDN     nfet_lvt  0.42   0.15   plate_ref     vss      vhold
XMHDP     pfet_lvt  0.42   0.35   plate_ref     vdd      vhold
"""

DEVICE = {}
for line in DEVICES.strip().splitlines()[1:]:
    if line.strip():
        name, kind, width, length, drain, gate, source = line.split()
        DEVICE[name] = dict(kind=kind, W=float(width), L=float(length), D=drain, G=gate, S=source)

# Matched fingers of each row from left to right, reference around
# sensor, so both oscillators share one centroid. The source row repeats
# the pattern because a wider finger would leave the middle of its
# diffusion beyond the latch-up distance from the well taps.
MATCHED = ["rA", "sA", "sB", "rB"]
MATCHED_SOURCES = ["rA", "sA", "sB", "rB", "rC", "sC", "sD", "rD"]

# Capacitor array, row 0 at the top: R reference, T test, S step, D dummy
ARRAY = ["D R T R D",
         "T R T R T",
         "T R S R T",
         "T R T R T",
         "D R T R D"]

# Switch columns from left to right. A pair shares its drain and source
# straps; "link" reserves a met3 riser for a net that several channels carry.
COLUMNS = [
    ("mid", "sink_mid_r"), ("mid", "source_mid_r"),
    ("XMUD_r", "XMPC_r"), ("link", "up_br"), ("XMUS_rN", "XMUS_rP"),
    ("XMDS_rN", "XMDS_rP"), ("link", "dn_r"), ("XMNC_r", "XMDD_r"),
    ("XMFDN", "XMFDP"), ("XMSDN", "XMSDP"), ("link", "vdd"), ("link", "vss"),
    ("XMFRN", "XMFRP"), ("XMSRN", "XMSRP"), ("XMHDN", "XMHDP"),
    ("link", "tsel"), ("XMTSN", "XMTSP"), ("link", "tsel_b"),
    ("XMTPN", "XMTPP"), ("link", "tstep"), ("link", "tstep_b"),
    ("XMPDN", "XMPDP"), ("XMHSN", "XMHSP"), ("XMPSN", "XMPSP"),
    ("XMHTN", "XMHTP"), ("XMHEN", "XMHEP"), ("XMSTN", "XMSTP"),
    ("XMFTN", "XMFTP"), ("XMSEN", "XMSEP"), ("XMFEN", "XMFEP"),
    ("XMNC_s", "XMDD_s"), ("link", "dn_s"), ("XMDS_sN", "XMDS_sP"),
    ("XMUS_sN", "XMUS_sP"), ("link", "up_bs"), ("XMUD_s", "XMPC_s"),
    ("mid", "source_mid_s"), ("mid", "sink_mid_s"),
]

# Routing tracks from the bottom up; nets in one entry share a track
N_GATE_TRACKS = [("up_r", "up_s"), ("dn_r", "dn_s"), ("up_br", "up_bs"), "vbnc",
                 "tsel", "tsel_b", "tstep", "tstep_b", "vdd"]
SD_TRACKS = ["vss", ("sink_mid_r", "sink_mid_s"), ("sink_r", "sink_s"), ("ramp_r", "ramp_s"),
             ("source_r", "source_s"), ("source_mid_r", "source_mid_s"), ("sense_r", "sense_s"),
             "elec", "vhold", "plate_test", "plate_step", "tsel_b", "plate_ref", "tstep_b", "vdd"]
P_GATE_TRACKS = [("up_br", "up_bs"), ("dn_br", "dn_bs"), ("dn_r", "dn_s"), "vbpc",
                 "tsel", "tsel_b", "tstep", "tstep_b", "vss"]

# Ports, labelled on their rail, gate strip or track
PORTS = ["vdd", "vss", "vbp", "vbpc", "vbn", "vbnc", "vhold", "up_s", "up_bs", "dn_s", "dn_bs",
         "up_r", "up_br", "dn_r", "dn_br", "tsel", "tstep", "elec", "sense_s", "sense_r"]

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
CUT = 0.17              # licon and mcon
CUT_PITCH = 0.36        # mcon spacing 0.19, so mcon can sit on every licon
CUT_TO_GATE = 0.14      # contact centre to gate edge: half cut plus 0.055
DIFF_END = 0.145        # contact centre to diffusion end
NECK = 0.3              # gate edge of diffusion to poly head
HEAD = 0.33
STRAP = 0.26            # met1 over a contact column
STUB = 0.29             # met1 from a poly head
TRACK = 0.37            # met2 track width
TRACK_PITCH = 0.57
RISER = 0.4             # met3 width
SLOT = 0.9              # x taken by a riser
COLUMN_GAP = 0.4
VT_GAP = 0.9            # between columns of different threshold implants
UNIT = 9.55             # cap_mim_m3_1, 0.2 pF with its extracted edge
UNIT_GAP = 2.0
PLATE_WIRE = 0.5        # met4 straps and drops
SHIELD = 0.4            # grounded met4 between reference and test columns
SHIELD_OFFSET = 0.4     # shield centre from a middle gap's centre, 0.4 from the wide plate
ROUTE_IN_GAP = 0.3      # plate route beside a shield
ROUTE_OFFSET = 0.35     # that route's centre from the gap centre

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tcr_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
shapes = {name: db.Region() for name in LAYERS}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    shapes[layer].insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, snap(x), snap(y)))


def positions(low, high, size, pitch):
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    first = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [snap(first + n * pitch) for n in range(count)]


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------
def contact_column(x, y1, y2):
    """licon, li and mcon; returns the span that its met1 strap must cover."""
    centres = positions(y1 + 0.06, y2 - 0.06, CUT, CUT_PITCH)
    for y in centres:
        square("licon", x, y, CUT)
        square("mcon", x, y, CUT)
    low, high = centres[0] - CUT / 2, centres[-1] + CUT / 2
    box("li", x - CUT / 2, low - 0.08, x + CUT / 2, high + 0.08)
    return low - 0.06, high + 0.06


def contact_row(x1, x2, y, layer="poly"):
    """licon, li, mcon and met1 along a poly head or a tap strip."""
    centres = positions(x1 + 0.08, x2 - 0.08, CUT, CUT_PITCH)
    for x in centres:
        square("licon", x, y, CUT)
        square("mcon", x, y, CUT)
        if layer == "poly":
            square("npc", x, y, CUT + 0.2)
    low, high = centres[0] - CUT / 2, centres[-1] + CUT / 2
    box("li", low - 0.08, y - CUT / 2 - 0.08, high + 0.08, y + CUT / 2 + 0.08)
    box("met1", low - 0.06, y - CUT / 2 - 0.08, high + 0.06, y + CUT / 2 + 0.08)
    return low, high


def via1(x, y):
    square("via", x, y, 0.15)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.32)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.37)
    square("met3", x, y, RISER)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.5)
    square("met4", x, y, PLATE_WIRE)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
ndiff, pdiff, ntap, ptap, low_vt = db.Region(), db.Region(), db.Region(), db.Region(), db.Region()


def diffusion(kind, x1, y1, x2, y2):
    box("diff", x1, y1, x2, y2)
    region = db.Region(db.Box(*(round(snap(v) * 1000) for v in (x1, y1, x2, y2))))
    (pdiff if kind.startswith("p") else ndiff).insert(region)
    if kind.endswith("lvt"):
        low_vt.insert(region)


def island(kind, contacts, lengths, edge, width, head):
    """One diffusion with gates between contact columns. edge is the side
    that faces the poly heads, which lie below it for head = -1 and above it
    for head = +1."""
    y1, y2 = (edge, edge + width) if head < 0 else (edge - width, edge)
    diffusion(kind, contacts[0] - DIFF_END, y1, contacts[-1] + DIFF_END, y2)
    spans = [contact_column(x, y1, y2) for x in contacts]
    heads = []
    for left, right, length in zip(contacts, contacts[1:], lengths):
        centre = (left + right) / 2
        assert right - left >= length + 2 * CUT_TO_GATE - 1e-6, "contact too near a gate"
        half = max(length, HEAD) / 2
        near = edge + head * NECK
        far = near + head * HEAD
        box("poly", centre - length / 2, y2 + 0.13 if head < 0 else y1 - 0.13, centre + length / 2, near)
        box("poly", centre - half, near, centre + half, far)
        y = (near + far) / 2
        low, high = contact_row(centre - half, centre + half, y)
        heads.append((centre, y, low, high))
    return spans, heads


def tap_strip(kind, x1, x2, y):
    box("tap", x1, y - 0.205, x2, y + 0.205)
    corners = [round(snap(v) * 1000) for v in (x1, y - 0.205, x2, y + 0.205)]
    (ntap if kind == "n" else ptap).insert(db.Box(*corners))
    contact_row(x1, x2, y, layer="tap")
    box("met1", x1, y - 0.25, x2, y + 0.25)


def track_table(entries, first):
    """{net: y} for a channel whose first track centre is at first."""
    table = {}
    for number, entry in enumerate(entries):
        for net in (entry,) if isinstance(entry, str) else entry:
            table[net] = snap(first + number * TRACK_PITCH)
    return table


# ----------------------------------------------------------------------------
# Switch block
# ----------------------------------------------------------------------------
def column_plan():
    x, previous, plan = 0.0, None, []
    for first, second in COLUMNS:
        if first in ("mid", "link"):
            plan.append((first, second, x + SLOT / 2))
            x, previous = x + SLOT, None
            continue
        n, p = DEVICE.get(first), DEVICE.get(second)
        dx = snap(max(0.215, max(d["L"] for d in (n, p) if d) / 2 + CUT_TO_GATE))
        vt = (n and n["kind"], p and p["kind"])
        if previous is not None:
            x += VT_GAP if any(a and b and a != b for a, b in zip(previous, vt)) else COLUMN_GAP
        centre = x + dx + DIFF_END
        plan.append((n, p, (centre, dx)))
        x, previous = centre + dx + DIFF_END, vt
    return plan, x


def orient(n, p, sd):
    """Left and right nets of each device. A strap shared by both rows must
    carry one net, and where the nets differ the n strap must stop on a
    track below the one that the p strap comes down to."""
    def clash(low, high):
        return low != high and sd[low] >= sd[high]

    options = {role: [(d["S"], d["D"]), (d["D"], d["S"])] if d else [(None, None)] for role, d in (("N", n), ("P", p))}
    best = min(((a, b) for a in options["N"] for b in options["P"]),
               key=lambda pair: sum(1 for u, v in zip(*pair) if u and v and u != v)
               + 9 * sum(1 for u, v in zip(*pair) if u and v and clash(u, v)))
    assert not any(u and v and clash(u, v) for u, v in zip(*best)), "straps cross"
    return best


def switch_block(x0, y0, plan):
    tap_y = y0 + 0.25
    n_gate = track_table(N_GATE_TRACKS, y0 + 1.2)
    n_edge = max(n_gate.values()) + TRACK / 2 + 0.25 + HEAD + NECK
    n_width = max(n["W"] for n, p, _ in plan if isinstance(n, dict))
    sd = track_table(SD_TRACKS, n_edge + n_width + 0.6)
    p_width = max(p["W"] for n, p, _ in plan if isinstance(p, dict))
    p_edge = max(sd.values()) + TRACK / 2 + 0.5 + p_width
    p_gate = track_table(P_GATE_TRACKS, p_edge + NECK + HEAD + 0.25 + TRACK / 2)
    ntap_y = max(p_gate.values()) + TRACK / 2 + 0.6
    users = {}

    def use(channel, net, x):
        users.setdefault((channel, net), []).append(x)

    for n, p, place in plan:
        if isinstance(n, str):
            continue
        centre, dx = place
        centre += x0
        contacts = [centre - dx, centre + dx]
        sides = dict(zip("NP", orient(n, p, sd)))
        spans = {}

        # gates to their channel, or to the rail beside it
        for role, device in (("N", n), ("P", p)):
            if not device:
                continue
            below = role == "N"
            edge = n_edge if below else p_edge
            spans[role], heads = island(device["kind"], contacts, [device["L"]], edge, device["W"], -1 if below else 1)
            x, y = heads[0][:2]
            net = device["G"]
            channel = n_gate if below else p_gate
            rail = "vss" if below else "vdd"
            end = (tap_y if below else ntap_y) if net == rail else channel[net] + (-0.17 if below else 0.17)
            box("met1", x - STUB / 2, min(end, y + 0.165), x + STUB / 2, max(end, y - 0.165))
            if net != rail:
                via1(x, channel[net])
                use(role, net, x)

        # drain and source straps through the middle channel
        for side, x in enumerate(contacts):
            n_net, p_net = sides["N"][side], sides["P"][side]
            if n_net and n_net == p_net:
                box("met1", x - STRAP / 2, spans["N"][side][0], x + STRAP / 2, spans["P"][side][1])
            else:
                if n_net:
                    box("met1", x - STRAP / 2, spans["N"][side][0], x + STRAP / 2, sd[n_net] + 0.17)
                if p_net:
                    box("met1", x - STRAP / 2, sd[p_net] - 0.17, x + STRAP / 2, spans["P"][side][1])
            for net in {n_net, p_net} - {None}:
                via1(x, sd[net])
                use("SD", net, x)

    return dict(tap_y=tap_y, n_gate=n_gate, sd=sd, p_gate=p_gate, ntap_y=ntap_y, n_edge=n_edge,
                p_edge=p_edge, p_width=p_width, users=users)


# ----------------------------------------------------------------------------
# Matched sources and sinks
# ----------------------------------------------------------------------------
def matched_row(kind, centre, fingers, edge, head):
    """Dummy, the fingers in the order given and dummy, in one orientation.
    Neighbouring fingers share a contact, each dummy has a diffusion of its
    own, and a well or substrate tap runs between the diffusions. Returns
    the row and the gate centre of each finger."""
    device = DEVICE[fingers[0]]
    assert all(DEVICE[name]["W"] == device["W"] and DEVICE[name]["L"] == device["L"] for name in fingers)
    width, length = device["W"], device["L"]
    step = length + 2 * CUT_TO_GATE
    gap = 1.0
    span = (len(fingers) + 2) * step + 6 * DIFF_END + 2 * gap
    x = centre - span / 2 + DIFF_END
    y1, y2 = (edge, edge + width) if head < 0 else (edge - width, edge)
    dummies, taps = [], []
    spans, heads = island(kind, [x, x + step], [length], edge, width, head)
    dummies.append(([x, x + step], spans, heads[0], x))
    x += step + 2 * DIFF_END + gap
    taps.append(x - DIFF_END - gap / 2)
    contacts = [x + n * step for n in range(len(fingers) + 1)]
    active, active_heads = island(kind, contacts, [length] * len(fingers), edge, width, head)
    x = contacts[-1] + 2 * DIFF_END + gap
    taps.append(x - DIFF_END - gap / 2)
    spans, heads = island(kind, [x, x + step], [length], edge, width, head)
    dummies.append(([x, x + step], spans, heads[0], x + step))
    tap_spans = []
    for tap in taps:
        box("tap", tap - 0.205, y1, tap + 0.205, y2)
        corners = [round(snap(v) * 1000) for v in (tap - 0.205, y1, tap + 0.205, y2)]
        (ptap if kind.startswith("n") else ntap).insert(db.Box(*corners))
        tap_spans.append((tap, contact_column(tap, y1, y2)))
    gates = {name: (snap(head[0]), snap((y1 + y2) / 2)) for name, head in zip(fingers, active_heads)}
    drains = []
    for number in range(0, len(fingers) + 1, 2):
        nets = {DEVICE[fingers[n]]["D"] for n in (number - 1, number) if 0 <= n < len(fingers)}
        assert len(nets) == 1, "fingers that share a drain contact must share its net"
        drains.append(nets.pop())
    return dict(dummies=dummies, contacts=contacts, spans=active, heads=active_heads, taps=tap_spans,
                left=centre - span / 2, right=centre + span / 2, top=y2, gates=gates, drains=drains)


def tie_row(row, rail_y):
    # shared sources, taps and dummies to the rail, dummy gates to their outer strap
    for x, span in zip(row["contacts"][1::2], row["spans"][1::2]):
        box("met1", x - STRAP / 2, min(span[0], rail_y), x + STRAP / 2, max(span[1], rail_y))
    for x, span in row["taps"]:
        box("met1", x - STRAP / 2, min(span[0], rail_y), x + STRAP / 2, max(span[1], rail_y))
    for x, span in zip(row["contacts"][::2], row["spans"][::2]):
        box("met1", x - STRAP / 2, span[0], x + STRAP / 2, span[1])
    for contacts, spans, head, outer in row["dummies"]:
        _, y, low, high = head
        for x, span in zip(contacts, spans):
            low_y, high_y = min(span[0], rail_y), max(span[1], rail_y)
            if x == outer:
                low_y, high_y = min(low_y, y - 0.165), max(high_y, y + 0.165)
            box("met1", x - STRAP / 2, low_y, x + STRAP / 2, high_y)
        box("met1", min(outer - STRAP / 2, low - 0.06), y - 0.165, max(outer + STRAP / 2, high + 0.06), y + 0.165)
    first, last = row["heads"][0], row["heads"][-1]
    box("met1", first[2] - 0.06, first[1] - 0.165, last[3] + 0.06, first[1] + 0.165)
    return first[1]


def drain_lines(row, nets, slots):
    """Drains of a row to their slots in the switch block. Each net's drain
    contacts share a met2 line across the top of the diffusion, and a met3
    riser leaves that line straight below the net's slot."""
    risers = {}
    for level, net in enumerate(nets):
        y = row["top"] - 0.4 - level * 1.0
        xs = [x for x, name in zip(row["contacts"][::2], row["drains"]) if name == net]
        for x in xs:
            via1(x, y)
        slot = slots[net]
        box("met2", min(xs + [slot]) - TRACK / 2, y - TRACK / 2, max(xs + [slot]) + TRACK / 2, y + TRACK / 2)
        via2(slot, y)
        risers[net] = (slot, y)
    return risers


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
def unit(x, y):
    box("capm", x, y, x + UNIT, y + UNIT)
    box("met4", x, y, x + UNIT, y + UNIT)
    for cx in positions(x + 0.3, x + UNIT - 0.3, 0.2, 0.8):
        for cy in positions(y + 0.3, y + UNIT - 0.3, 0.2, 0.8):
            square("via3", cx, cy, 0.2)


def capacitor_array(x0, y0):
    """Returns {net: [(x, lowest, highest)]} for the drops that leave the
    bottom edge at y0, with the range that each may slide in."""
    pitch = UNIT + UNIT_GAP
    size = len(ARRAY) * pitch - UNIT_GAP
    cells = [row.split() for row in ARRAY]
    rows = len(cells)

    def corner(column, row):
        return x0 + column * pitch, y0 + (rows - 1 - row) * pitch

    box("met3", x0 - 0.3, y0 - 0.3, x0 + size + 0.3, y0 + size + 0.3)
    for row, letters in enumerate(cells):
        for column, letter in enumerate(letters):
            x, y = corner(column, row)
            unit(x, y)
            if letter == "D":
                # top plate to the bottom plate through the gap towards the middle
                inward = -1 if row == 0 else 1
                edge = y if inward < 0 else y + UNIT
                box("met4", x + UNIT / 2 - 0.4, edge, x + UNIT / 2 + 0.4, edge + inward * 0.8)
                square("via3", x + UNIT / 2, edge + inward * 0.5, 0.2)
            below = cells[row + 1][column] if row + 1 < rows else None
            if letter in "RT" and below == letter:
                box("met4", x + UNIT / 2 - PLATE_WIRE / 2, y, x + UNIT / 2 + PLATE_WIRE / 2, y - UNIT_GAP)

    drops = {"plate_ref": [], "plate_test": [], "plate_step": []}
    middle = rows // 2
    half = PLATE_WIRE / 2

    # Routes in the middle gaps keep to the side of their own column, so that
    # a grounded strip fits between them and the reference column.
    shields = {}
    thin = ROUTE_IN_GAP / 2

    # the step unit leaves through the gap on its right
    x, y = corner(middle, middle)
    gap = x + UNIT + UNIT_GAP / 2
    route = gap - ROUTE_OFFSET
    box("met4", x + UNIT, y + UNIT / 2 - half, route + thin, y + UNIT / 2 + half)
    box("met4", route - thin, y0, route + thin, y + UNIT / 2 + half)
    drops["plate_step"].append((route, route, route))
    shields[round(gap, 3)] = gap + SHIELD_OFFSET

    # the test units above the step unit join those below through the gap on its left
    x, y_above = corner(middle, middle - 1)
    _, y_below = corner(middle, middle + 1)
    gap = x - UNIT_GAP / 2
    route = gap + ROUTE_OFFSET
    box("met4", route - thin, y_above + 1.0 - half, x, y_above + 1.0 + half)
    box("met4", route - thin, y_below + UNIT - 1.0 - half, x, y_below + UNIT - 1.0 + half)
    box("met4", route - thin, y_below + UNIT - 1.0 - half, route + thin, y_above + 1.0 + half)
    shields[round(gap, 3)] = gap - SHIELD_OFFSET

    # bottom units of the middle columns drop straight down
    for column in range(1, len(cells[0]) - 1):
        letter = cells[-1][column]
        x, y = corner(column, rows - 1)
        offset = {1: UNIT - 0.75, len(cells[0]) - 2: 0.75}.get(column, UNIT / 2)
        drops["plate_ref" if letter == "R" else "plate_test"].append((x + offset, x + 0.5, x + UNIT - 0.5))

    # the outer test columns leave past the corner dummies
    for column, side in ((0, -1), (len(cells[0]) - 1, 1)):
        x, y = corner(column, rows - 2)
        outside = x - 1.5 if side < 0 else x + UNIT + 1.5
        edge = x if side < 0 else x + UNIT
        box("met4", min(edge, outside - half), y + 1.0 - half, max(edge, outside + half), y + 1.0 + half)
        box("met4", outside - half, y0, outside + half, y + 1.0 + half)
        drops["plate_test"].append((outside, outside, outside))

    # grounded met4 down every gap between columns, on vias to the bottom plate
    for column in range(len(cells[0]) - 1):
        gap = round(x0 + (column + 1) * pitch - UNIT_GAP / 2, 3)
        centre = shields.get(gap, gap)
        box("met4", centre - SHIELD / 2, y0, centre + SHIELD / 2, y0 + size)
        for y in positions(y0, y0 + size, 0.5, 2.0):
            square("via3", centre, y, 0.2)
    return drops, size


# ----------------------------------------------------------------------------
# Derived layers
# ----------------------------------------------------------------------------
def closed(region, distance=0.2):
    step = round(distance * 1000)
    return region.sized(step).sized(-step)


def implants():
    nsdm = closed((ndiff + ntap).sized(125))
    psdm = closed((pdiff + ptap).sized(125))
    assert (nsdm & psdm).is_empty(), "n and p implants overlap"
    shapes["nsdm"].insert(nsdm)
    shapes["psdm"].insert(psdm)
    shapes["lvtn"].insert(closed(low_vt.sized(180)))


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def build():
    # sink row, heads above the diffusion and vss rail below
    vss_rail_y = 0.25
    sink = DEVICE["XMN_sA"]
    source = DEVICE["XMP_sA"]
    sink_edge = 1.3 + sink["W"]
    centre = max((len(MATCHED) + 2) * (sink["L"] + 2 * CUT_TO_GATE),
                 (len(MATCHED_SOURCES) + 2) * (source["L"] + 2 * CUT_TO_GATE)) / 2 + 3 * DIFF_END + 1.0
    sinks = matched_row("nfet", centre, [f"XMN_{name}" for name in MATCHED], sink_edge, +1)
    vbn_y = tie_row(sinks, vss_rail_y)
    width = 2 * centre
    tap_strip("p", 0.0, width, vss_rail_y)

    # source row in its own well, heads below and vdd rail above
    source_edge = vbn_y + 0.165 + 1.7 + NECK + HEAD
    sources = matched_row("pfet_lvt", centre, [f"XMP_{name}" for name in MATCHED_SOURCES], source_edge, -1)
    vdd_rail_y = source_edge + source["W"] + 0.85
    vbp_y = tie_row(sources, vdd_rail_y)
    left, right = sources["left"], sources["right"]
    tap_strip("n", left, right, vdd_rail_y)

    # The four fingers make one diffusion too wide for the side taps and the
    # rail to reach its middle within the latch-up distance, so a well tap
    # runs beyond the gate heads and joins the side taps.
    guard_y = vbp_y - 0.75
    (first, _), (last, _) = sources["taps"]
    tap_strip("n", first - 0.205, last + 0.205, guard_y)
    for x, span in sources["taps"]:
        box("tap", x - 0.205, guard_y, x + 0.205, source_edge)
        ntap.insert(db.Box(*(round(snap(v) * 1000) for v in (x - 0.205, guard_y, x + 0.205, source_edge))))
        box("met1", x - STRAP / 2, guard_y, x + STRAP / 2, span[0])
    box("nwell", left - 0.6, guard_y - 0.4, right + 0.6, vdd_rail_y + 0.5)

    # switch block, centred
    plan, block_width = column_plan()
    block_x = centre - block_width / 2
    block_y = vdd_rail_y + 1.4
    block = switch_block(block_x, block_y, plan)
    users, sd = block["users"], block["sd"]
    tap_strip("p", block_x, block_x + block_width, block["tap_y"])
    tap_strip("n", block_x, block_x + block_width, block["ntap_y"])
    box("nwell", block_x - 0.6, block["p_edge"] - block["p_width"] - 0.6,
        block_x + block_width + 0.6, block["ntap_y"] + 0.5)

    # capacitor array above
    array_y = block["ntap_y"] + 2.5
    array_x = centre - (len(ARRAY) * (UNIT + UNIT_GAP) - UNIT_GAP) / 2
    drops, array_size = capacitor_array(array_x, array_y)

    # risers between the channels
    channels = {"N": block["n_gate"], "SD": sd, "P": block["p_gate"]}
    risers = []
    for kind, net, x in plan:
        if kind != "link":
            continue
        x += block_x
        ys = [(channel, table[net]) for channel, table in channels.items() if net in table]
        box("met3", x - RISER / 2, min(y for _, y in ys) - RISER / 2, x + RISER / 2, max(y for _, y in ys) + RISER / 2)
        for channel, y in ys:
            via2(x, y)
            users.setdefault((channel, net), []).append(x)
        risers.append(x)

    # plate drops land on their tracks
    for net, xs in drops.items():
        for wanted, lowest, highest in xs:
            # a drop may slide along its unit's edge to clear the risers
            choices = [snap(lowest + n * GRID) for n in range(round((highest - lowest) / GRID) + 1)]
            free = [x for x in choices if all(abs(x - riser) > 0.9 for riser in risers)]
            assert free, f"{net} drop meets a riser"
            x = min(free, key=lambda x: abs(x - wanted))
            box("met4", x - PLATE_WIRE / 2, sd[net] - PLATE_WIRE / 2, x + PLATE_WIRE / 2, array_y)
            via3(x, sd[net])
            via2(x, sd[net])
            users.setdefault(("SD", net), []).append(x)

    # drains of the matched rows rise straight to their slots
    slots = {net: x + block_x for kind, net, x in plan if kind == "mid"}
    for row, prefix in ((sources, "source_mid"), (sinks, "sink_mid")):
        lines = drain_lines(row, (f"{prefix}_s", f"{prefix}_r"), slots)
        for net, (x, y) in lines.items():
            box("met3", x - RISER / 2, y, x + RISER / 2, sd[net])
            via2(x, sd[net])
            users.setdefault(("SD", net), []).append(x)

    # supply spines at both sides
    vss_x = min(array_x - 1.5, 0.0) - 3.0
    vdd_x = max(array_x + array_size + 1.5, width) + 3.0
    for x, rails, track in ((vss_x, (vss_rail_y, block["tap_y"]), "vss"), (vdd_x, (vdd_rail_y, block["ntap_y"]), "vdd")):
        low, high = min(rails), max(max(rails), sd[track])
        for y in rails:
            box("met1", min(x, block_x) - 0.2, y - 0.25, max(x, block_x + block_width) + 0.2, y + 0.25)
            via1(x, y)
            via2(x, y)
        via2(x, sd[track])
        users.setdefault(("SD", track), []).append(x)
        if track == "vss":
            high = array_y + UNIT / 2
            box("met3", x - 0.5, high - 0.5, array_x, high + 0.5)
        box("met3", x - RISER / 2, low, x + RISER / 2, high + RISER / 2)

    # tracks, sharing a line only where their spans stay apart
    tracks = {}
    for (channel, net), xs in users.items():
        y = channels[channel][net]
        span = (min(xs) - 0.3, max(xs) + 0.3)
        for other, (other_y, other_span) in tracks.items():
            if other[0] == channel and other_y == y:
                assert span[1] + 0.2 < other_span[0] or other_span[1] + 0.2 < span[0], f"{net} meets {other[1]}"
        tracks[(channel, net)] = (y, span)
        box("met2", span[0], y - TRACK / 2, span[1], y + TRACK / 2)

    # port labels
    for net in PORTS:
        if net == "vss":
            label("met1", net, 0.3, vss_rail_y)
        elif net == "vdd":
            label("met1", net, left + 0.3, vdd_rail_y)
        elif net == "vbn":
            label("met1", net, sinks["heads"][0][0], vbn_y)
        elif net == "vbp":
            label("met1", net, sources["heads"][0][0], vbp_y)
        else:
            channel = next(c for c in ("SD", "P", "N") if (c, net) in tracks)
            y, span = tracks[(channel, net)]
            label("met2", net, span[0] + 0.15, y)

    implants()
    for name, region in shapes.items():
        top.shapes(index[name]).insert(region.merged())
    return {**sources["gates"], **sinks["gates"]}


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    bbox = top.dbbox()
    height = 900
    view.save_image(str(png), round(height * bbox.width() / bbox.height()), height)


if __name__ == "__main__":
    gates = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    with open(POSITIONS, "w") as handle:
        json.dump({name: {"x": x, "y": y} for name, (x, y) in sorted(gates.items())}, handle, indent=1)
    if "--no-png" not in sys.argv:
        PNG.parent.mkdir(parents=True, exist_ok=True)
        render(GDS, PNG)
    bbox = top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)}: {bbox.width():.2f} x {bbox.height():.2f} um")
