"""SKY130 layers, design rules and device limits that the library draws with.

Every rule number comes from the kit's periphery rules, as its KLayout and
Magic decks implement them, and is named after its rule, in um. Device
limits come from the bins of the kit's FET models.
"""

import os
from pathlib import Path

KITS = ("sky130A",)

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
    "urpm": (79, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "pnp": (82, 44),          # PNPID, the vertical pnp marker
    "lvtn": (125, 44),
    "prbndry": (235, 4),
}

# LEF routing layers, with the drawn layer of each
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}

# manufacturing grid (x.1b)
grid = 0.005

# nwell and deep nwell
nwell_1 = 0.84            # width
nwell_2a = 1.27           # spacing
nwell_5 = 0.18            # enclosure of p+ diffusion and n+ tap (diff/tap.8, diff/tap.10)
nwell_5a = 0.40           # overlap of the deep nwell's edge, outside it
nwell_6 = 1.03            # overlap of the deep nwell's edge, inside it (enclosure of the nwell hole)
difftap_11 = 0.13         # p+ tap to nwell spacing

dnwell_3 = 6.3            # deep nwell spacing (KLayout's dnwell.2)
nwell_7 = 4.5             # deep nwell to nwell spacing

# Guard rings stand this far from the cell they hold and from each other. It is
# the library's own and covers psdm.1 between the implants of two p+ rings
# (0.38 um beyond 0.125 um of enclosure on each), difftap.3, diff/tap.11, and
# nwell.2a between an inner n-well and the ring's n-well.
guard_gap = 0.65

# diffusion and tap
difftap_1 = 0.15          # width
difftap_2 = 0.42          # width of a transistor's diffusion (poly over diff)
difftap_3 = 0.27          # spacing
difftap_9 = 0.34          # n+ diffusion to nwell spacing

# poly
poly_1a = 0.15            # width
poly_2 = 0.21             # spacing
poly_4 = 0.075            # poly on field to diffusion spacing
poly_5 = 0.055            # poly to tap spacing
poly_7 = 0.25             # diffusion extension beyond a gate
poly_8 = 0.13             # poly extension beyond a gate (endcap)

# implants
nsdm_1 = 0.38             # spacing (psdm.1 is the same)
nsdm_2 = 0.38             # width (psdm.2 is the same)
nsdm_enc = 0.125          # enclosure of diffusion and tap (nsd.8, psd.8)
npc_1 = 0.27              # width
npc_4 = 0.10              # enclosure of a poly contact
lvtn_1a = 0.38            # width
lvtn_4b = 0.18            # enclosure of a gate
lvtn_2 = 0.38             # spacing
urpm_2 = 0.84             # spacing

# precision poly resistor (the kit's decks check urpm with the rpm rules)
rpm_3 = 0.20              # enclosure of the resistor poly
rpm_5 = 0.095             # npc enclosure of the resistor poly

# local interconnect contact
licon_1 = 0.17            # size
licon_2 = 0.17            # spacing
licon_4 = 0.09            # diffusion contact to npc spacing
licon_5a = 0.04           # diffusion enclosure
licon_5c = 0.06           # diffusion enclosure in one direction
licon_7 = 0.12            # tap enclosure in one direction
licon_8 = 0.05            # poly enclosure
licon_8a = 0.08           # poly enclosure in one direction
licon_11 = 0.055          # diffusion contact to gate spacing
licon_14 = 0.19           # poly contact to diffusion spacing
licon_1b = 0.19           # width of a poly resistor contact
licon_1c = 2.0            # length of a poly resistor contact

# local interconnect
li_1 = 0.17               # width
li_3 = 0.17               # spacing
li_5 = 0.08               # enclosure of licon in one direction
li_6 = 0.0561             # area, um2

# li to met1 contact
ct_1 = 0.17               # size
ct_2 = 0.19               # spacing

# met1
m1_1 = 0.14               # width
m1_2 = 0.14               # spacing
m1_4 = 0.03               # enclosure of mcon
m1_5 = 0.06               # enclosure of mcon in one direction
m1_6 = 0.083              # area, um2
m1_3ab = 0.28             # spacing of metal wider than 3 um

# via1
via_1a = 0.15             # size
via_2 = 0.17              # spacing
via_4a = 0.055            # met1 enclosure
via_5a = 0.085            # met1 enclosure in one direction

# met2
m2_1 = 0.14               # width
m2_2 = 0.14               # spacing
m2_4 = 0.055              # enclosure of via1
m2_5 = 0.085              # enclosure of via1 in one direction
m2_6 = 0.0676             # area, um2
m2_3ab = 0.28             # spacing of metal wider than 3 um

# via2
via2_1a = 0.20            # size
via2_2 = 0.20             # spacing
via2_4 = 0.04             # met2 enclosure
via2_5 = 0.085            # met2 enclosure in one direction

# met3
m3_1 = 0.30               # width
m3_2 = 0.30               # spacing
m3_4 = 0.065              # enclosure of via2
m3_6 = 0.24               # area, um2
m3_3cd = 0.40             # spacing of metal wider than 3 um

# via3
via3_1 = 0.20             # size
via3_2 = 0.20             # spacing
via3_4 = 0.06             # met3 enclosure
via3_5 = 0.09             # met3 enclosure on two adjacent sides

# met4
m4_1 = 0.30               # width
m4_2 = 0.30               # spacing
m4_3 = 0.065              # enclosure of via3
m4_5ab = 0.40             # spacing of metal wider than 3 um

# via4
via4_1 = 0.80             # size
via4_2 = 0.80             # spacing
via4_4 = 0.19             # met4 enclosure

# met5
m5_1 = 1.60               # width
m5_2 = 1.60               # spacing
m5_3 = 0.31               # enclosure of via4
m5_4 = 4.0                # area, um2

# MIM capacitor (capm over its met3 bottom plate)
capm_2b = 1.2             # spacing of bottom plates, capm grown by capm.3
capm_3 = 0.14             # met3 enclosure of capm
capm_4 = 0.14             # enclosure of via3
capm_5 = 0.14             # spacing to via3
capm_8 = 0.14             # spacing to via2 (Magic's deck)
capm_11 = 1.34            # spacing to met3 of another plate (Magic's deck; KLayout's is 0.5 with capm.2b)

# Devices: kit model name, polarity, and the bins of the continuous model
# (least l, least w per finger). The greatest bin reaches l = 20.2 um.
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "type": "n", "lvt": False,
                  "l_min": 0.15, "w_min": 0.42},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "type": "p", "lvt": False,
                  "l_min": 0.15, "w_min": 0.42},
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "type": "n", "lvt": True,
                      "l_min": 0.15, "w_min": 0.42},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "type": "p", "lvt": True,
                      "l_min": 0.35, "w_min": 0.42},
}

# The MIM unit: kit model and least side, from the kit's Magic device
# generator (capm.1 alone would allow 1 um).
MIM = {"model": "sky130_fd_pr__cap_mim_m3_1", "w_min": 2.0, "l_min": 2.0}
mim_max = 20.0

# The library's own limits on a finger, inside the kit's model bins.
l_max = 20.0
w_max = 20.0

# The kit's res_xhigh_po subcircuits, one for each fixed width, take l alone,
# the length of the poly_res marker. Magic's body is 0.08 um shorter at each end
# and must be 0.35 um long (P+ poly.1a), so l is at least 0.51 um; the greatest
# is the library's.
XHIGH_PO = {"model": "sky130_fd_pr__res_xhigh_po", "widths": (0.35, 0.69, 1.41, 2.85, 5.73),
            "l_min": 0.51, "l_max": 50.0}


# The vertical pnp_05v5. Magic's deck takes an n-well under the PNPID marker as
# the pnp layer, with a p+ emitter in it, the well as base and the substrate as
# collector, and picks the fixed-size subcircuit by the emitter's area in um2.
# The kit's subcircuits take no parameters and their pins are collector, base,
# emitter.
PNP = {
    0.68: {"model": "sky130_fd_pr__pnp_05v5_W0p68L0p68", "area": (0.45, 0.47)},
    3.40: {"model": "sky130_fd_pr__pnp_05v5_W3p40L3p40", "area": (11.55, 11.57)},
}


def kit_root(kit):
    """The kit's folder under PDK_ROOT, or DesignError for a kit not on this machine."""
    from odegen.errors import DesignError

    if kit not in KITS:
        raise DesignError(f"kit {kit!r} is not supported (supported: {', '.join(KITS)})")
    if not os.environ.get("PDK_ROOT"):
        raise DesignError("PDK_ROOT is not set, so no kit can be found")
    root = Path(os.environ["PDK_ROOT"]) / kit
    if not root.is_dir():
        raise DesignError(f"kit {kit!r} is not installed under {root.parent}")
    return root


def nm(value_um):
    """A length in um as an integer count of nm, which must lie on the manufacturing grid."""
    count = round(value_um * 1000)
    if abs(count - value_um * 1000) > 1e-6:
        raise ValueError(f"{value_um} um is not a whole number of nm")
    return count


def on_grid(value_um):
    count = value_um * 1000 / (grid * 1000)
    return abs(count - round(count)) < 1e-6


# How far each layer stays inside a cell's outline (prBoundary and LEF size),
# so that any two cells placed outline to outline keep every spacing between
# them. A layer keeps half its own spacing. Where a rule spaces it from a layer
# that may lie on a neighbour's outline (an n-well) or at that layer's own
# margin (met3), it keeps the whole rule less that margin. Wells and implants
# lie on the outline, where they merge with a neighbour's, or a whole spacing
# inside it (EDGE_LAYERS).
OUTLINE_MARGIN = {
    "dnwell": nwell_7,                          # to a neighbour's n-well; 9 um between two, over dnwell.3
    "diff": difftap_9,                          # n+ diffusion to a neighbour's n-well
    "tap": difftap_3 / 2,                       # 0.135, over diff/tap.11 to a neighbour's n-well
    "poly": poly_2 / 2,
    "poly_res": poly_2 / 2,
    "urpm": urpm_2 / 2,
    "npc": npc_1 / 2,
    "li": li_3 / 2,
    "met1": m1_3ab / 2,                         # metals keep half the spacing of wide metal
    "met2": m2_3ab / 2,
    "met3": m3_3cd / 2,
    "met4": m4_5ab / 2,
    "met5": m5_2 / 2,
    "capm": capm_11 - m3_3cd / 2,               # 1.14, to a neighbour's met3 (Magic's capm rule)
    "licon": licon_2 / 2,
    "mcon": ct_2 / 2,
    "via": via_2 / 2,
    "via2": via2_2 / 2,
    "via3": via3_2 / 2,
    "via4": via4_2 / 2,
    "pnp": 0.0,                                 # a marker with no spacing of its own
}
EDGE_LAYERS = {
    "nwell": nwell_2a,
    "nsdm": nsdm_1,
    "psdm": nsdm_1,
    "lvtn": lvtn_2,
}

# The outer tap ring's implant reaches the outline: a p+ ring's tap, li and
# met1 share its edge and lie their largest margin inside the outline, and an
# n+ ring's implant meets the n-well's edge.
ring_implant = {"p": max(OUTLINE_MARGIN[layer] for layer in ("tap", "li", "met1")), "n": nwell_5}
