# Integrator core layout

import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [str(kit), str(kit / "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
}
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# Unit capacitors as cells/caparray.spice has them: (name, top plate, bottom plate, side in um)
UNITS = {
    "C1A": ("C1R", "C1L", 12.91), "C1B": ("C1R", "C1L", 12.91), "C1C": ("C1R", "C1L", 12.91), "C1D": ("C1R", "C1L", 12.91),
    "C2A": ("VX", "VO", 12.91), "C2B": ("VX", "VO", 12.91), "C2C": ("VX", "VO", 12.91), "C2D": ("VX", "VO", 12.91),
    "C3A": ("C3A", "C3B", 12.82), "C3B": ("C3A", "C3B", 12.82), "C3C": ("C3B", "C3A", 12.82), "C3D": ("C3B", "C3A", 12.82),
    "C4A": ("C4PJ", "C4PC", 12.91), "C4B": ("C4PC", "C4PJ", 12.91),
    "C4C": ("C4NJ", "C4NC", 12.91), "C4D": ("C4NC", "C4NJ", 12.91),
}

# Common-centroid placement, bottom row first
# Each capacitor, and each half of C3 and C3D, is a pair of unit pairs placed
# point-symmetric about the centre. C2 takes the centre, so both halves of C3 have
# the same neighbours and neither sits beside a plate on VX or VO.
PLACEMENT = [
    ["C1A", "C3A", "C3C", "C1B"],
    ["C4C", "C2A", "C2B", "C4A"],
    ["C4B", "C2C", "C2D", "C4D"],
    ["C1C", "C3D", "C3B", "C1D"],
]
PORTS = ["C1R", "C1L", "VX", "VO", "C3A", "C3B", "C4PJ", "C4PC", "C4NJ", "C4NC", "VSS"]

# Nets that run between VSS tracks, in order, and pairs whose wiring is kept of equal length
SHIELDED = [("VX",), ("VO",), ("C3A", "C3B"), ("C4PJ", "C4NJ")]
PAIRS = [("C3A", "C3B"), ("C4PJ", "C4NJ")]

# Metal3 buses: C3's in a gap at the centre of the array, the rest on its right
CENTRE = ["VSS", "C3A", "C3B", "VSS"]
SIDE = ["VSS", "VX", "VSS", "VO", "VSS", "C4PJ", "C4NJ", "VSS", "C1R", "C1L", "C4PC", "C4NC"]

# Array pitch and channel geometry in um
PLATE = 0.6         # Metal5 margin round the MIM (MIM.c)
SIDE_PLATE = 12.91 + 2 * PLATE
TRACK, TRACK_PITCH, TRACK_MARGIN = 0.3, 1.0, 0.7
BUS, BUS_PITCH = 0.5, 1.5
GAP = 1.5           # between columns, for a Metal5 shield 0.6 from each plate
CENTRE_GAP = 2 * 0.75 + (len(CENTRE) - 1) * BUS_PITCH + BUS
TOP_TAP, STRAP, BOTTOM_TAP = 3.0, 7.35, 11.0   # x of the plate taps and dummy straps in a site


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def pin(cell, layer, name, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    layout = cell.layout()
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(name, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


def via(cell, lower, upper, x, y):
    """A single cut on each level from lower to upper metal, centred on (x, y), with 0.4 um pads."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(first, last):
        rect(cell, CUTS[(METALS[level], METALS[level + 1])], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def device(layout, name, **parameters):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})


def place(cell, part, x, y):
    cell.insert(pya.DCellInstArray(part.cell_index(), pya.DTrans(snap(x), snap(y))))


def switch(layout, name, wn, wp):
    """Transmission gate: substrate tie, nmos, pmos and NWell tie, from the bottom up."""
    cell = layout.create_cell(name)
    length = 0.45

    # Stack the rows
    y_nmos = 2.0
    y_pmos = y_nmos + wn + 1.4
    y_ntap = y_pmos + wp + 1.1
    top = y_ntap + 1.0

    # Place the devices, the ties and one well and oxide round them
    place(cell, device(layout, "ptap1", w="2.97u", l="0.78u"), -0.92, 0.0)
    place(cell, device(layout, "nmosHV", w=f"{wn}u", l=f"{length}u", ng=1), 0.0, y_nmos)
    place(cell, device(layout, "pmosHV", w=f"{wp}u", l=f"{length}u", ng=1), 0.0, y_pmos)
    place(cell, device(layout, "ntap1", w="1.73u", l="1u"), -0.3, y_ntap)
    rect(cell, "NWell", -0.92, y_pmos - 0.62, 2.05, top + 0.62)
    rect(cell, "ThickGateOx", -1.22, -0.3, 2.35, top + 0.92)

    # Contact the gates below the nmos and above the pmos
    for gate, y_edge, direction in (("EN", y_nmos, -1), ("ENB", y_pmos + wp, 1)):
        rect(cell, "GatPoly", 0.34, y_edge + direction * 0.18, 0.79, y_edge + direction * 0.48)
        rect(cell, "Cont", 0.485, y_edge + direction * 0.25, 0.645, y_edge + direction * 0.41)
        y1, y2 = sorted((y_edge + direction * 0.14, y_edge + direction * 0.46))
        rect(cell, "Metal1", 0.415, y1, 0.715, y2)
        pin(cell, "Metal1", gate, 0.415, y1, 0.715, y2)

    # Join the drains and the sources
    for terminal, x in (("A", 0.07), ("B", 0.9)):
        rect(cell, "Metal1", x, y_nmos, x + 0.16, y_pmos + wp)
        pin(cell, "Metal1", terminal, x, y_nmos + wn, x + 0.16, y_pmos)

    # Label the ties
    pin(cell, "Metal1", "VSS", -0.7, 0.2, 1.83, 0.58)
    pin(cell, "Metal1", "VDDA", -0.1, y_ntap + 0.2, 1.23, y_ntap + 0.8)
    return cell


def slots(nets):
    """Track order in a channel: each shielded group between VSS tracks, then the rest."""
    order = []
    for group in SHIELDED:
        present = [net for net in group if net in nets]
        if present:
            order += (["VSS"] if not order else []) + present + ["VSS"]
    return order + [net for net in PORTS if net in nets and not any(net in group for group in SHIELDED)]


def caparray(layout):
    """C1, C2, C3 and C3D as a 4 x 4 common-centroid array in a ring of dummy units."""
    cell = layout.create_cell("caparray")
    units = {(row + 1, column + 1): UNITS[unit] for row, line in enumerate(PLACEMENT) for column, unit in enumerate(line)}
    cmims = {side: device(layout, "cmim", w=f"{side}u", l=f"{side}u") for side in (12.91, 12.82)}

    # Order the tracks of each channel
    # Channel k lies between rows k-1 and k, and takes row k's bottom plates and row k-1's top plates.
    channels = {k: slots({units[(k - 1, column)][0] for column in range(1, 5) if (k - 1, column) in units}
                         | {units[(k, column)][1] for column in range(1, 5) if (k, column) in units})
                for k in range(1, 6)}
    channel = 2 * TRACK_MARGIN + (max(len(order) for order in channels.values()) - 1) * TRACK_PITCH + TRACK
    site_y = SIDE_PLATE + channel

    def column_x(column):
        return column * (SIDE_PLATE + GAP) + (CENTRE_GAP - GAP if column > 2 else 0)

    def plate_top(row):
        return row * site_y + SIDE_PLATE

    def track_y(k, net, index=0):
        return plate_top(k - 1) + TRACK_MARGIN + [i for i, name in enumerate(channels[k]) if name == net][index] * TRACK_PITCH + TRACK / 2

    # Place the buses, the bus shields and the Metal5 straps that VSS tracks tie to
    middle = column_x(2) + SIDE_PLATE + CENTRE_GAP / 2
    places = [(net, middle + (index - 1.5) * BUS_PITCH) for index, net in enumerate(CENTRE)]
    places += [(net, column_x(5) + SIDE_PLATE + 1.0 + index * BUS_PITCH) for index, net in enumerate(SIDE)]
    bus_x = {net: x for net, x in places if net != "VSS"}
    shields = [x for net, x in places if net == "VSS"]
    straps = [column_x(0) + STRAP, column_x(5) + STRAP]
    straps += [column_x(column) + SIDE_PLATE + GAP / 2 for column in (0, 1, 3, 4)]

    # Tie the substrate with a ring round the array and the buses
    left, right = -3.0, max(shields + list(bus_x.values())) + 3.0
    bottom, roof = -3.0, plate_top(5) + 4.0
    height = plate_top(5) + 1.64
    place(cell, device(layout, "ptap1", w="0.78u", l=f"{snap(roof - bottom):.3f}u"), left, bottom)
    place(cell, device(layout, "ptap1", w="0.78u", l=f"{snap(roof - bottom):.3f}u"), right - 0.78, bottom)
    span = f"{snap(right - left - 2 * 0.78 - 0.6):.3f}u"
    place(cell, device(layout, "ptap1", w=span, l="0.78u"), left + 1.08, bottom)
    place(cell, device(layout, "ptap1", w=span, l="0.78u"), left + 1.08, roof - 0.78)
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + 0.78), (left, roof - 0.78, right, roof),
                           (left, bottom, left + 0.78, roof), (right - 0.78, bottom, right, roof)):
        rect(cell, "Metal1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
        rect(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    pin(cell, "Metal1", "VSS", left + 0.08, bottom + 2.0, left + 0.7, bottom + 4.0)

    # Shield the columns from each other, joining each shield to the dummies of the first and last rows
    # The shields keep the bottom plates of C1 and C2, which move, off the plates that join VX.
    for column in (0, 1, 3, 4):
        x = column_x(column) + SIDE_PLATE + GAP / 2
        rect(cell, "Metal5", x - 0.15, 0.0, x + 0.15, plate_top(5))
        for row in (0, 5):
            rect(cell, "Metal5", x - GAP / 2 - 0.1, row * site_y + 2.0, x + GAP / 2 + 0.1, row * site_y + 12.0)

    taps = {}
    for row in range(6):
        for column in range(6):
            top_net, bottom_net, side = units.get((row, column), ("VSS", "VSS", 12.91))
            x0 = column_x(column) + (12.91 - side) / 2 + PLATE
            y0 = row * site_y + (12.91 - side) / 2 + PLATE
            place(cell, cmims[side], x0, y0)
            x_top, x_bottom = column_x(column) + TOP_TAP, column_x(column) + BOTTOM_TAP

            # Bring the top plate out on TopMetal1 and down to Metal5 above the unit
            y_land = plate_top(row) + PLATE + 0.41
            rect(cell, "TopMetal1", x_top - 0.82, y0 + side - 1.0, x_top + 0.82, y_land + 0.63)
            rect(cell, "TopVia1", x_top - 0.21, y_land - 0.21, x_top + 0.21, y_land + 0.21)
            rect(cell, "Metal5", x_top - 0.31, y_land - 0.31, x_top + 0.31, y_land + 0.31)

            # Tie a dummy's plates together, to the next dummy and to the ring
            if top_net == "VSS":
                rect(cell, "Metal5", x_top - 0.31, plate_top(row) - 0.1, x_top + 0.31, y_land)
                if row == 0:
                    rect(cell, "Metal5", x_bottom - 0.31, bottom + 0.19, x_bottom + 0.31, y0)
                    via(cell, "Metal1", "Metal5", x_bottom, bottom + 0.39)
                if row == 5:
                    rect(cell, "Metal5", x_top - 0.31, y_land, x_top + 0.31, roof - 0.19)
                    via(cell, "Metal1", "Metal5", x_top, roof - 0.39)
                if column in (0, 5) and row < 5:
                    x = column_x(column) + STRAP
                    rect(cell, "Metal5", x - 0.31, plate_top(row) - 0.1, x + 0.31, plate_top(row) + channel + 0.1)
                continue

            # Run each plate of a unit on Metal5 to its track in the channel below or above
            y_track = track_y(row, bottom_net)
            rect(cell, "Metal5", x_bottom - 0.31, y_track - 0.2, x_bottom + 0.31, y0)
            via(cell, "Metal4", "Metal5", x_bottom, y_track)
            taps.setdefault((row, bottom_net), []).append(x_bottom)
            y_track = track_y(row + 1, top_net)
            rect(cell, "Metal5", x_top - 0.31, y_land, x_top + 0.31, max(y_land + 0.31, y_track + 0.2))
            via(cell, "Metal4", "Metal5", x_top, y_track)
            taps.setdefault((row + 1, top_net), []).append(x_top)

    # Span each track from its taps to its bus
    spans = {key: [min(xs + [bus_x[key[1]]]) - 0.31, max(xs + [bus_x[key[1]]]) + 0.31] for key, xs in taps.items()}

    # Lengthen the shorter track of each pair away from the centre, so both terminals see the same wiring
    for k in channels:
        for pair in PAIRS:
            if all((k, net) in spans for net in pair):
                short, long = sorted(((k, net) for net in pair), key=lambda key: spans[key][1] - spans[key][0])
                extra = (spans[long][1] - spans[long][0]) - (spans[short][1] - spans[short][0])
                outer = 0 if middle - spans[short][0] > spans[short][1] - middle else 1
                spans[short][outer] += extra if outer else -extra

    # Draw the tracks
    for (k, net), (x1, x2) in spans.items():
        y = track_y(k, net)
        rect(cell, "Metal4", x1, y - TRACK / 2, x2, y + TRACK / 2)
        via(cell, "Metal3", "Metal4", bus_x[net], y)

    # Run the VSS tracks from side to side, tied to every strap and shield they cross
    for k, order in channels.items():
        for index in range(order.count("VSS")):
            y = track_y(k, "VSS", index)
            rect(cell, "Metal4", straps[0] - 0.31, y - TRACK / 2, shields[-1] + 0.25, y + TRACK / 2)
            for x in straps:
                via(cell, "Metal4", "Metal5", x, y)
            for x in shields:
                via(cell, "Metal3", "Metal4", x, y)

    # Run the buses up to the top edge, tie the shields to the ring at both ends and label the signals at the top
    for x in shields:
        rect(cell, "Metal3", x - BUS / 2, bottom + 0.19, x + BUS / 2, roof - 0.19)
        via(cell, "Metal1", "Metal3", x, bottom + 0.39)
        via(cell, "Metal1", "Metal3", x, roof - 0.39)
    for net, x in bus_x.items():
        low = min(track_y(k, net) for k in channels if net in channels[k])
        rect(cell, "Metal3", x - BUS / 2, low - 0.25, x + BUS / 2, height)
        pin(cell, "Metal3", net, x - BUS / 2, height - 1.0, x + BUS / 2, height)
    return cell


# OTA row and channel geometry in um
TAP_RAIL, TAP_GAP = 1.0, 1.1    # tap rail, and rail to devices; an ntap1 must be 1 um wide (NBL.a)
STACK_GAP = 0.9                 # between stacked PCells, past the gate strap
PART_GAP, RESISTOR_GAP = 1.0, 0.8
CHANNEL_WIRE, CHANNEL_PITCH, CHANNEL_MARGIN = 0.3, 1.0, 0.8
POWER_EDGE = 5.0                # power columns and margin on each side
OTA_PORTS = ["INP", "INN", "OUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "IBIAS", "VRP", "VRN",
             "VDDA", "VSS"]
POWER_COLUMNS = {"VSS": (0.75, -0.75), "VDDA": (2.75, -2.75)}   # column centres from the left and the right edge
POWER_COLUMN_WIDTH = 1.5


def mos_part(model, finger, length, strips, gates, stack=1, gap=PART_GAP):
    return dict(kind="mos", model=model, finger=finger, length=length, strips=strips, gates=gates, stack=stack, gap=gap)


def single_strips(count, drain, gate, source):
    """Strips and gates of one device, sources on the even strips."""
    return [source if index % 2 == 0 else drain for index in range(count + 1)], [gate] * count


def paired_strips(order, drains, gates, source):
    """Finger pairs round drain strips with sources between, each pair given to the device that order names."""
    strips, nets = [source], []
    for owner in order:
        strips += [drains[owner], source]
        nets += [gates[owner]] * 2
    return strips, nets


def interleaved_strips(count, drains, gates, source):
    """Two devices of count fingers each on a shared source, as A BB AA .. in one diffusion, drains at the ends."""
    owners = [0] + [(k + 1) % 2 for k in range(count - 1) for _ in range(2)] + [count % 2]
    strips = [drains[owners[0]]]
    strips += [drains[owners[i]] if owners[i] == owners[i - 1] else source for i in range(1, len(owners))]
    return strips + [drains[owners[-1]]], [gates[owner] for owner in owners]


def with_dummies(strips, gates, rail):
    """A dummy finger on the rail at each end, where the end strips are on the rail already."""
    assert strips[0] == strips[-1] == rail
    return [rail] + strips + [rail], [rail] + gates + [rail]


def resistor_chain(nets, width, length):
    """A series chain of vertical rppd, joined at alternate ends."""
    parts = []
    for index in range(len(nets) - 1):
        top, bottom = (nets[index], nets[index + 1]) if index % 2 == 0 else (nets[index + 1], nets[index])
        parts.append(dict(kind="res", width=width, length=length, top=top, bottom=bottom, gap=RESISTOR_GAP))
    return parts


def ota_rows():
    """The OTA's rows, bottom first, each a kind and its parts from left to right."""
    n, p = "nmosHV", "pmosHV"
    ladder = ["VRP"] + [f"TRIMUPPER{k}" for k in range(1, 9)] + ["TRIMHIGH", "TRIMLOW"]
    ladder += [f"TRIMLOWER{k}" for k in range(1, 9)] + ["VRN"]

    def trim_pair(bit, count, stack=1):
        strips, gates = interleaved_strips(count, ("FOLDP", "FOLDN"), (f"TRIMGATEP{bit}", f"TRIMGATEN{bit}"), f"TRIMSOURCE{bit}")
        return mos_part(n, 0.5, 18, strips, gates, stack)

    def trim_tail(bit, count, stack=1):
        return mos_part(n, 2, 24, *single_strips(count, f"TRIMSOURCE{bit}", "IBIAS", "VSS"), stack)

    def mirror(count, drain, stack=1):
        return mos_part(n, 2, 4, *single_strips(count, drain, "IBIAS", "VSS"), stack)

    def switches(model, finger, rail, gates):
        return [part for bit in range(6) for part in (
            mos_part(model, finger, 0.5, [rail, f"TRIMBAR{bit}"], [f"TRIM{bit}"]),
            mos_part(model, 0.5, 0.5, ["TRIMHIGH", f"TRIMGATEP{bit}", "TRIMLOW", f"TRIMGATEN{bit}", "TRIMHIGH"],
                [name.format(bit) for name in gates]))]

    folding = paired_strips("ABBAABBAABBAAB", {"A": "FOLDP", "B": "FOLDN"}, {"A": "BIASP", "B": "BIASP"}, "VDDA")
    sources = paired_strips(["CASCN", "BIASP", "ABN"], {net: net for net in ("CASCN", "BIASP", "ABN")},
                    {net: "BIASP" for net in ("CASCN", "BIASP", "ABN")}, "VDDA")
    bias_up = ["VDDA"] + [f"RB3_{k}" for k in range(1, 6)] + ["CASCPTOP"]
    bias_down = ["CASCNBOTTOM"] + [f"RB5_{k}" for k in range(1, 4)] + ["VSS"]
    return [
        # trim tails
        ("nmos", [trim_tail(5, 4, 8), trim_tail(4, 4, 4)]),
        ("nmos", [trim_tail(3, 4, 2), trim_tail(2, 4)]),

        # trim pairs, each bit an ABBA stack
        ("nmos", [trim_pair(5, 2, 16), trim_pair(4, 2, 8), trim_pair(0, 1)]),
        ("nmos", [trim_pair(3, 2, 4), trim_pair(2, 2, 2), trim_tail(1, 2)]),

        # nmos mirror of IBIAS, the tail split either side of the diode
        ("nmos", [mos_part(n, 2, 4, ["VSS"] * 3, ["VSS"] * 2), mirror(5, "CASCP"), mirror(5, "BIASP"),
                  mirror(5, "TAIL", 4), mirror(5, "IBIAS"), mirror(5, "TAIL", 4), mirror(5, "ABP"),
                  mos_part(n, 2, 4, ["VSS"] * 3, ["VSS"] * 2), trim_tail(0, 1)]),

        # input pair between dummies
        ("nmos", [mos_part(n, 2, 3.9, ["VSS", "VSS"], ["VSS"]),
                  mos_part(n, 2, 3.9, *interleaved_strips(13, ("FOLDP", "FOLDN"), ("INP", "INN"), "TAIL"), gap=0.3),
                  mos_part(n, 2, 3.9, ["VSS", "VSS"], ["VSS"], gap=0.3), trim_pair(1, 2)]),

        # nmos mirror and cascodes, class-AB control, output sink and trim switches
        ("nmos", [mos_part(n, 6, 2, ["VSS", "VSS"], ["VSS"]),
                  mos_part(n, 6, 2, *interleaved_strips(3, ("SINKP", "SINKN"), ("MIRROR", "MIRROR"), "VSS"), gap=0.3),
                  mos_part(n, 6, 2, ["VSS", "VSS"], ["VSS"], gap=0.3),
                  mos_part(n, 5, 1, *single_strips(2, "GATEN", "CASCN", "SINKP")),
                  mos_part(n, 5, 1, *single_strips(2, "MIRROR", "CASCN", "SINKN")),
                  mos_part(n, 5, 1, *single_strips(1, "CASCN", "CASCN", "CASCNBOTTOM")),
                  mos_part(n, 5, 1, *single_strips(1, "ABN", "ABN", "ABN1")),
                  mos_part(n, 2.5, 1, *single_strips(1, "ABN1", "ABN1", "VSS")),
                  mos_part(n, 5, 1, *single_strips(1, "GATEP", "ABN", "GATEN")),
                  mos_part(n, 5, 1, *single_strips(15, "OUT", "GATEN", "VSS"))]
         + switches(n, 0.5, "VSS", ["TRIM{}", "TRIMBAR{}", "TRIM{}", "TRIMBAR{}"])),

        # output source, class-AB control, pmos cascodes and their bias, and trim switches
        ("pmos", [mos_part(p, 5, 1, *single_strips(30, "OUT", "GATEP", "VDDA")),
                  mos_part(p, 5, 1, *single_strips(2, "GATEP", "ABP", "GATEN")),
                  mos_part(p, 5, 1, *single_strips(8, "GATEP", "CASCP", "FOLDP")),
                  mos_part(p, 5, 1, *single_strips(8, "MIRROR", "CASCP", "FOLDN")),
                  mos_part(p, 5, 1, *single_strips(4, "CASCP", "CASCP", "CASCPTOP")),
                  mos_part(p, 5, 1, ["VDDA", "ABP1", "ABP", "ABP1"], ["ABP1", "ABP", "ABP"])]
         + switches(p, 1.0, "VDDA", ["TRIMBAR{}", "TRIM{}", "TRIMBAR{}", "TRIM{}"])),

        # folding sources, and the pmos sources of BIASP
        ("pmos", [mos_part(p, 10, 4, *with_dummies(*folding, "VDDA")), mos_part(p, 10, 4, *with_dummies(*sources, "VDDA"))]),

        # trim ladder, bias resistors and the Miller networks
        ("passive", resistor_chain(ladder, 1.0, 20.0) + resistor_chain(bias_up, 0.5, 15.0)
         + resistor_chain(bias_down, 0.5, 16.75)
         + [dict(kind="res", width=1.0, length=16.0, top="COMPP", bottom="GATEP", gap=2.0),
            dict(kind="res", width=1.0, length=16.0, top="COMPN", bottom="GATEN", gap=2.0),
            dict(kind="cap", side=17.0, top="COMPP", bottom="OUT", gap=2.0),
            dict(kind="cap", side=17.0, top="COMPN", bottom="OUT", gap=1.2)]),
    ]


def cut(cell, layer, x, y):
    rect(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def part_size(part):
    """Width, and height above the row's device base, gate straps and resistor heads included."""
    if part["kind"] == "mos":
        width = len(part["gates"]) * (part["length"] + 0.38) + 0.3
        return width, part["stack"] * (part["finger"] + STACK_GAP) - STACK_GAP + 0.48
    if part["kind"] == "res":
        return part["width"] + 0.4, part["length"] + 1.22
    return part["side"] + 2 * PLATE, 2.0 + part["side"] + PLATE


def gate_contacts(gates):
    """Runs of fingers on one gate net, and the fingers of each run that get a contact, one in six."""
    runs, start = [], 0
    for index in range(1, len(gates) + 1):
        if index == len(gates) or gates[index] != gates[start]:
            runs.append(list(range(start, index)))
            start = index
    return runs, [run[(len(run) % 6) // 2::6] for run in runs]


def draw_mos_part(cell, part, x, base, rail_y, rail, stubs):
    """Place a PCell stack, strap its gates, and run each strip and gate up as a stub or down to the rail.

    The PCell puts strip k at k * (l + 0.38) and its gate 0.34 um further on, and contacts no gate."""
    finger, length, strips, gates = part["finger"], part["length"], part["strips"], part["gates"]
    pitch = length + 0.38
    unit = device(cell.layout(), part["model"], w=f"{snap(finger * len(gates)):g}u", l=f"{length:g}u", ng=len(gates))
    levels = [base + k * (finger + STACK_GAP) for k in range(part["stack"])]
    top = levels[-1] + finger
    runs, picks = gate_contacts(gates)

    # Place the stack and strap each run of gates above each PCell
    for y in levels:
        place(cell, unit, x, y)
        for run, chosen in zip(runs, picks):
            rect(cell, "GatPoly", x + 0.34 + run[0] * pitch, y + finger + 0.18, x + 0.34 + run[-1] * pitch + length,
                 y + finger + 0.48)
            for index in chosen:
                centre = x + 0.34 + index * pitch + length / 2
                rect(cell, "Cont", centre - 0.08, y + finger + 0.25, centre + 0.08, y + finger + 0.41)

    # Run the gates up, or down to the rail
    for index in (index for chosen in picks for index in chosen):
        centre = x + 0.34 + index * pitch + length / 2
        if gates[index] == rail:
            rect(cell, "Metal1", centre - 0.105, rail_y + TAP_RAIL / 2, centre + 0.105, top + 0.46)
        else:
            stubs.append((centre, gates[index], levels[0] + finger + 0.2))

    # Join the strips across the gaps of the stack, and run them up, or down to the rail
    # The PCell's own narrow strip is left alone over the diffusion, to keep Metal1 off the gate edges.
    for index, net in enumerate(strips):
        centre = x + index * pitch + 0.15
        for lower, upper in zip(levels, levels[1:]):
            rect(cell, "Metal1", centre - 0.105, lower + finger - 0.1, centre + 0.105, upper + 0.1)
        if net == rail:
            rect(cell, "Metal1", centre - 0.105, rail_y + TAP_RAIL / 2, centre + 0.105, levels[0] + 0.1)
        else:
            stubs.append((centre, net, top - 0.1))


def draw_passives(cell, parts, places, base, shared, stubs, anchors):
    """Resistors joined where neighbours share a terminal and MIM capacitors where they share a bottom plate."""
    groups, last = [], {}
    for index, (part, x) in enumerate(zip(parts, places)):
        before = parts[index - 1] if index else None
        if part["kind"] == "res":
            width, length = part["width"], part["length"]
            x0, y0 = x + 0.2, base + 0.61
            place(cell, device(cell.layout(), "rppd", w=f"{width:g}u", l=f"{length:g}u", b=0), x0, y0)
            for side, y in (("bottom", y0 - 0.28), ("top", y0 + length + 0.28)):
                terminal = (side, x0 + width / 2, y)
                if before and before["kind"] == "res" and before[side] == part[side]:
                    rect(cell, "Metal1", places[index - 1] + 0.22, y - 0.15, x0 + width - 0.02, y + 0.15)
                    last[side][1].append(terminal)
                else:
                    last[side] = (part[side], [terminal])
                    groups.append(last[side])
            continue

        # Bring the top plate out on TopMetal1 to a Metal5 land below the capacitor
        side = part["side"]
        x0, y0 = x + PLATE, base + 2.0
        place(cell, device(cell.layout(), "cmim", w=f"{side:g}u", l=f"{side:g}u"), x0, y0)
        land_x, land_y = x0 + 3.0, y0 - 1.61
        rect(cell, "TopMetal1", land_x - 0.82, land_y - 0.63, land_x + 0.82, y0 + 1.0)
        rect(cell, "TopVia1", land_x - 0.21, land_y - 0.21, land_x + 0.21, land_y + 0.21)
        rect(cell, "Metal5", land_x - 0.31, land_y - 0.31, land_x + 0.31, land_y + 0.31)
        anchors.append((land_x, land_y, part["top"], "Metal5"))

        # Join the bottom plate to the last capacitor's, or bring it down to its own anchor
        if before and before["kind"] == "cap" and before["bottom"] == part["bottom"]:
            rect(cell, "Metal5", places[index - 1] + side, y0 - PLATE, x0, y0 + side + PLATE)
        else:
            tongue = x0 + side - 3.0
            rect(cell, "Metal5", tongue - 0.31, land_y - 0.31, tongue + 0.31, y0 - PLATE)
            anchors.append((tongue, land_y, part["bottom"], "Metal5"))

    # Bring out each joined group whose net goes further, from a top end where it has one
    for net, terminals in groups:
        if net in shared:
            side, x, y = max(terminals, key=lambda terminal: terminal[0] == "top")
            if side == "top":
                stubs.append((x, net, y))
            else:
                anchors.append((x, y, net, "Metal1"))


def place_rows(rows):
    """x of every part, each row centred, and the cell's width and each row's height."""
    sizes = [[part_size(part) for part in parts] for kind, parts in rows]
    widths = [sum(size[0] for size in line) + sum(part["gap"] for part in parts[1:])
              for line, (kind, parts) in zip(sizes, rows)]
    width = max(widths) + 2 * POWER_EDGE
    places = []
    for row_width, line, (kind, parts) in zip(widths, sizes, rows):
        x, row = (width - row_width) / 2, []
        for index, (part, size) in enumerate(zip(parts, line)):
            x += part["gap"] if index else 0.0
            row.append(x)
            x += size[0]
        places.append(row)
    return places, width, [TAP_RAIL + TAP_GAP + max(size[1] for size in line) for line in sizes]


def assign_columns(drawn, width):
    """A Metal3 column for each port, each net in two channels and each net with an anchor.

    Row k is level 2k and its channel 2k + 1. Columns that share a level stay a pitch apart; an anchored
    net takes its anchor's x, the others the free place nearest the mean of their stubs."""
    levels, preferred, forced = {}, {}, {}
    for number, (row_cell, stubs, anchors, rail) in enumerate(drawn):
        for x, net, y in stubs:
            levels.setdefault(net, set()).add(2 * number + 1)
            preferred.setdefault(net, []).append(x)
        for x, y, net, layer in anchors:
            levels.setdefault(net, set()).add(2 * number)
            assert forced.get(net, x) == x, f"{net} has anchors at two places"
            forced[net] = x
    for net in OTA_PORTS:
        levels.setdefault(net, set()).add(2 * len(drawn))
    wanted = [net for net in levels
              if net not in POWER_COLUMNS and (net in OTA_PORTS or net in forced or len(levels[net]) > 1)]
    wanted.sort(key=lambda net: (net not in forced, min(levels[net]) - max(levels[net])))
    grid = [POWER_EDGE - 0.8 + k * CHANNEL_PITCH for k in range(int((width - 2 * POWER_EDGE + 1.6) / CHANNEL_PITCH) + 1)]
    columns = {}
    for net in wanted:
        low, high = min(levels[net]), max(levels[net])
        free = [x for x in ([forced[net]] if net in forced else grid)
                if not any(abs(x - other) < CHANNEL_PITCH - 1e-6 and low <= span[1] and span[0] <= high
                           for other, span in columns.values())]
        assert free, f"no column left for {net}"
        xs = preferred.get(net, [width / 2])
        columns[net] = (min(free, key=lambda x: abs(x - sum(xs) / len(xs))), (low, high))
    return columns


def pack_tracks(stubs, columns, width):
    """Each net's span over the channel, out to its column or nearer power column, packed left edge first."""
    spans = {}
    for x, net, y in stubs:
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        if net in POWER_COLUMNS:
            left, right = POWER_COLUMNS[net][0], width + POWER_COLUMNS[net][1]
            centre = left if min(xs) - left < right - max(xs) else right
            xs += [centre - 0.6, centre, centre + 0.6]
        elif net in columns:
            xs.append(columns[net][0])
    ends, order = [], {}
    for net, xs in sorted(spans.items(), key=lambda item: min(item[1])):
        slot = next((k for k, end in enumerate(ends) if end + 0.9 < min(xs)), len(ends))
        ends[slot:slot + 1] = [max(xs)]
        order[net] = slot
    return spans, order, len(ends)


def ota(layout):
    """The folded-cascode OTA with its bias, Miller networks and trim, in rows of PCells with a channel above each.

    Every strip and gate that leaves its row rises on Metal1 to a Metal2 track in the channel above, and
    tracks of one net in different channels meet on a Metal3 column. Ports are labelled at the top edge."""
    cell = layout.create_cell("ota")
    rows = ota_rows()

    # Find the nets that a join between neighbouring resistors serves alone
    uses, joined = {}, set()
    for kind, parts in rows:
        for index, part in enumerate(parts):
            nets = part["strips"] + part["gates"] if part["kind"] == "mos" else [part["top"], part["bottom"]]
            for net in nets:
                uses[net] = uses.get(net, 0) + 1
            if part["kind"] == "res" and index and parts[index - 1]["kind"] == "res":
                joined |= {part[side] for side in ("top", "bottom") if parts[index - 1][side] == part[side]}
    shared = {net for net in uses if net not in joined or uses[net] > 2 or net in OTA_PORTS}

    # Draw each row in a cell of its own, collecting its stubs and anchors
    places, width, heights = place_rows(rows)
    drawn = []
    for number, ((kind, parts), line) in enumerate(zip(rows, places)):
        row_cell = layout.create_cell(f"ota_row{number}")
        stubs, anchors = [], []
        rail = "VDDA" if kind == "pmos" else "VSS"
        if kind == "passive":
            draw_passives(row_cell, parts, line, TAP_RAIL + TAP_GAP, shared, stubs, anchors)
        for part, x in zip(parts, line):
            if part["kind"] == "mos":
                draw_mos_part(row_cell, part, x, TAP_RAIL + TAP_GAP, 0.0, rail, stubs)
        drawn.append((row_cell, stubs, anchors, rail))

    # Route, then stack the rows and channels
    columns = assign_columns(drawn, width)
    tracks = [pack_tracks(stubs, columns, width) for row_cell, stubs, anchors, rail in drawn]
    bottoms, y = [], 0.0
    for height, (spans, order, count) in zip(heights, tracks):
        bottoms.append(y)
        y += height + 2 * CHANNEL_MARGIN + max(count - 1, 0) * CHANNEL_PITCH
    roof = y + 1.0

    def track_y(number, net):
        return bottoms[number] + heights[number] + CHANNEL_MARGIN + tracks[number][1][net] * CHANNEL_PITCH

    for number, ((kind, parts), (row_cell, stubs, anchors, rail)) in enumerate(zip(rows, drawn)):
        base = bottoms[number]
        cell.insert(pya.DCellInstArray(row_cell.cell_index(), pya.DTrans(0, snap(base))))

        # Lay the rail, strapped on Metal2 from edge to edge and tied to its power columns
        tap = "ntap1" if kind == "pmos" else "ptap1"
        place(cell, device(layout, tap, w=f"{snap(width - 2 * POWER_EDGE + 2.0):g}u", l=f"{TAP_RAIL:g}u"),
              POWER_EDGE - 1.0, base)
        rect(cell, "Metal1", 0.0, base + 0.15, width, base + TAP_RAIL - 0.15)
        rect(cell, "Metal2", 0.0, base + 0.15, width, base + TAP_RAIL - 0.15)
        x = POWER_EDGE - 0.5
        while x < width - POWER_EDGE + 0.5:
            cut(cell, "Via1", x, base + TAP_RAIL / 2)
            x += 1.0
        for centre in (POWER_COLUMNS[rail][0], width + POWER_COLUMNS[rail][1]):
            for offset in (-0.5, 0.0, 0.5):
                cut(cell, "Via2", centre + offset, base + TAP_RAIL / 2)

        # Draw the NWell, one piece with the next row's where that is a pmos row too
        if kind == "pmos":
            above = number + 1 < len(rows) and rows[number + 1][0] == "pmos"
            well_top = bottoms[number + 1] if above else base + heights[number] + 0.7
            rect(cell, "NWell", POWER_EDGE - 1.7, base - 0.7, width - POWER_EDGE + 1.7, well_top)

        # Run each stub up to its track and each track to its column
        spans, order, count = tracks[number]
        for x, net, start in stubs:
            y = track_y(number, net)
            rect(cell, "Metal1", x - 0.105, base + start, x + 0.105, y + 0.15)
            cut(cell, "Via1", x, y)
        for net, xs in spans.items():
            y = track_y(number, net)
            rect(cell, "Metal2", min(xs) - 0.25, y - CHANNEL_WIRE / 2, max(xs) + 0.25, y + CHANNEL_WIRE / 2)
            if net in POWER_COLUMNS:
                centre = next(x for x in xs if x in (POWER_COLUMNS[net][0], width + POWER_COLUMNS[net][1]))
                for offset in (-0.5, 0.0, 0.5):
                    cut(cell, "Via2", centre + offset, y)
            elif net in columns:
                cut(cell, "Via2", columns[net][0], y)

        # Drop each anchor to its column
        for x, y, net, layer in anchors:
            via(cell, *sorted((layer, "Metal3"), key=METALS.index), x, base + y)

    # Draw the columns from their lowest to their highest connection, ports on to the top edge
    for net, (x, span) in columns.items():
        ys = [track_y(number, net) for number in range(len(rows)) if net in tracks[number][1]]
        ys += [bottoms[number] + y for number, (row_cell, stubs, anchors, rail) in enumerate(drawn)
               for x_anchor, y, name, layer in anchors if name == net]
        if net in OTA_PORTS:
            ys.append(roof)
            pin(cell, "Metal3", net, x - CHANNEL_WIRE / 2, roof - 1.0, x + CHANNEL_WIRE / 2, roof)
        rect(cell, "Metal3", x - CHANNEL_WIRE / 2, min(ys) - 0.25, x + CHANNEL_WIRE / 2, min(max(ys) + 0.25, roof))

    # Run the power columns up both edges, labelled at the top left
    for net, centres in POWER_COLUMNS.items():
        for centre in (centres[0], width + centres[1]):
            rect(cell, "Metal3", centre - POWER_COLUMN_WIDTH / 2, 0.0, centre + POWER_COLUMN_WIDTH / 2, roof)
        pin(cell, "Metal3", net, centres[0] - POWER_COLUMN_WIDTH / 2, roof - 1.0, centres[0] + POWER_COLUMN_WIDTH / 2,
            roof)

    # Cover every transistor row with one thick-oxide layer
    transistors = [number for number, (kind, parts) in enumerate(rows) if kind != "passive"]
    rect(cell, "ThickGateOx", POWER_EDGE - 2.0, bottoms[transistors[0]] - 1.0, width - POWER_EDGE + 2.0,
         bottoms[transistors[-1]] + heights[transistors[-1]] + 1.0)
    return cell


# Wrap gate schematic and the rows it is drawn in, top row first
# A row names its devices by instance path, left to right. A device of two
# fingers is named once for each finger, which is drawn as a device of its own.
# A dummy is a finger of the named device with every terminal on the row's supply.
WRAPGATE_FILES = ["integrator.spice", "preamp.spice", "strongarm_p.spice", "hvgates.spice"]
COMPARATOR_P = ["XMs2", "XMtail", "XMin1", "XMin2", "XMin2", "XMin1", "XMp1", "XMp2", "XMp2", "XMp1",
                "XMi2", "XMi4", "XMa1", "XMa2", "XMb2", "XMb1"]
COMPARATOR_N = ["XMs1", "XMr3", "XMr1", "XMn1", "XMn2", "XMn2", "XMn1", "XMr2", "XMr4", "XMi1", "XMi3",
                "XMa3", "XMa4", "XMb4", "XMb3"]
GATES = [("XLUI", 1), ("XLU1", 2), ("XLU2", 2), ("XLU3", 2), ("XLU4", 2), ("XGU1", 2), ("XGU2", 1), ("XGN1", 2),
         ("XGN2", 2), ("XGN3", 1), ("XGD1", 2), ("XGD2", 1), ("XLD4", 2), ("XLD3", 2), ("XLD2", 2), ("XLD1", 2),
         ("XLDI", 1)]
WRAPGATE_ROWS = [
    ("pmos", ["XBIAS.XMp0", "XPRED.XMtail", "dummy XPRED.XMin1", "XPRED.XMin1", "XPRED.XMin2", "XPRED.XMin2",
              "XPRED.XMin1", "dummy XPRED.XMin1", "XPREU.XMl1", "XPREU.XMl2"]),
    ("nmos", ["XBIAS.XMn0", "XBIAS.XMn1", "XPREU.XMtail", "dummy XPREU.XMin1", "XPREU.XMin1", "XPREU.XMin2",
              "XPREU.XMin2", "XPREU.XMin1", "dummy XPREU.XMin1", "XPRED.XMl1", "XPRED.XMl2"]),
    ("nmos", ["XBIAS.XR", "XBIAS.XCN", "XBIAS.XCP"]),
    ("pmos", ["XCMPU." + name for name in COMPARATOR_P]),
    ("nmos", ["XCMPU." + name for name in COMPARATOR_N]),
    ("pmos", ["XCMPD." + name for name in COMPARATOR_P]),
    ("nmos", ["XCMPD." + name for name in COMPARATOR_N]),
    ("pmos", [f"{gate}.XMp{index}" for gate, inputs in GATES for index in range(1, inputs + 1)]),
    ("nmos", [f"{gate}.XMn{index}" for gate, inputs in GATES for index in range(1, inputs + 1)]),
]

# Ports whose wires leave at the top edge; the rest leave at the bottom
TOP_PORTS = ["VO", "VRP", "VRN", "VDDA", "VSS"]
SUPPLIES = ["VDDA", "VSS"]

# Preamplifier outputs, whose risers keep clear of all others and each lies nearest its partner's
PAIRED = {"UPA": "UPB", "UPB": "UPA", "DNA": "DNB", "DNB": "DNA"}

# Row and channel geometry in um
TILE_GAP = 0.5          # Activ to Activ between devices
TIE_GAP = 1.2           # tallest device to the well or substrate tie
LINE = 0.21             # Metal1 from a terminal down to its track
WIRE_PITCH = 0.6        # Metal2 tracks
RISER, RISER_SUPPLY = 0.4, 1.0   # Metal3 risers between channels


def subcircuits(paths):
    """Each subcircuit of the files as ports and (instance, nets, model, parameters) lines."""
    found, body = {}, None
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split("$")[0].split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                body = found.setdefault(words[1], (words[2:], []))[1]
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                nets = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.split("=") for word in words[1:] if "=" in word)
                body.append((words[0], nets[:-1], nets[-1], parameters))
    return found


def flatten(library, name, prefix="", outer=None):
    """Kit devices under a subcircuit as {path: (model, nets, parameters)}, inner nets named by path."""
    ports, body = library[name]
    mapping = dict(zip(ports, outer or ports))
    devices = {}
    for instance, nets, model, parameters in body:
        nets = [mapping.get(net, prefix + net) for net in nets]
        if model in library:
            devices.update(flatten(library, model, f"{prefix}{instance}.", nets))
        else:
            devices[prefix + instance] = (model, nets, parameters)
    return devices


def microns(value):
    return float(value.rstrip("u"))


def tile(layout, model, nets, parameters, fingers):
    """One finger or passive device: width, height, terminal lines (x, y, net) and a drawing function."""
    if model.startswith("sg13_hv"):
        w, l = microns(parameters["w"]) / fingers, microns(parameters["l"])
        part = device(layout, "nmosHV" if "nmos" in model else "pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=1)

        def draw(cell, x, y):
            place(cell, part, x, y)
            gate = x + 0.34 + l / 2
            rect(cell, "GatPoly", x + 0.34, y - 0.48, x + 0.34 + l, y - 0.18)
            rect(cell, "Cont", gate - 0.08, y - 0.41, gate + 0.08, y - 0.25)
        return l + 0.68, w, [(0.15, 0.2, nets[0]), (0.34 + l / 2, -0.2, nets[1]), (l + 0.53, 0.2, nets[2])], draw

    if model == "rppd":
        # Turn it on its side with both ends on the right, and jog the upper end right past the lower
        part = device(layout, "rppd", w=parameters["w"], l=parameters["l"], b=parameters["b"])
        turn = pya.DTrans(1, False, 0, 0)
        box = turn * part.dbbox()
        shift = pya.DVector(-box.left, 0.3 - box.bottom)
        pads = [(turn * shape.dbbox()).moved(shift) for shape in part.each_shape(layout.layer(*LAYERS["Metal1"]))]
        lower, upper = sorted(pads, key=lambda pad: pad.bottom)
        jog = box.width() + 0.6

        def draw(cell, x, y):
            cell.insert(pya.DCellInstArray(part.cell_index(), pya.DTrans(1, False, snap(x + shift.x), snap(y + shift.y))))
            rect(cell, "Metal1", x + upper.left, y + upper.bottom, x + jog + LINE / 2, y + upper.top)
        return jog + 0.2, box.height() + 0.3, [(lower.center().x, lower.center().y, nets[0]),
                                               (jog, upper.center().y, nets[1])], draw

    # cap_cmim: top plate out on TopMetal1 below the plate, bottom plate down from its Metal5
    width, length = microns(parameters["w"]), microns(parameters["l"])
    part = device(layout, "cmim", w=parameters["w"], l=parameters["l"])

    def draw(cell, x, y):
        x0, y0 = x + PLATE, y + 2.0
        place(cell, part, x0, y0)
        top, land = x0 + 1.5, y0 - 1.3
        rect(cell, "TopMetal1", top - 0.82, y0 + 1.0, top + 0.82, land - 0.63)
        rect(cell, "TopVia1", top - 0.21, land - 0.21, top + 0.21, land + 0.21)
        rect(cell, "Metal5", top - 0.31, land - 0.31, top + 0.31, land + 0.31)
        via(cell, "Metal1", "Metal5", top, land)
        via(cell, "Metal1", "Metal5", x0 + width - 1.5, y0 - 0.35)
    return width + 2 * PLATE, length + 2.6, [(PLATE + 1.5, 0.7, nets[0]), (PLATE + width - 1.5, 1.65, nets[1])], draw


def track_via(cell, x, y):
    """Via1 from a terminal line onto a track, with no more metal than the rules ask."""
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal1", x - LINE / 2, y - 0.145, x + LINE / 2, y + 0.145)
    rect(cell, "Metal2", x - 0.145, y - 0.15, x + 0.145, y + 0.15)


def tracks(spans):
    """Pack spans into as few tracks as possible, lowest start first."""
    ends, track = [], {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        free = [index for index, end in enumerate(ends) if end + 0.3 <= x1]
        index = free[0] if free else len(ends)
        ends[index:index + 1] = [x2]
        track[net] = index
    return track


def wrapgate(layout):
    """Preamplifiers, wrap comparators, hold latches and enables in rows over Metal2 channels."""
    cell = layout.create_cell("wrapgate")
    folder = Path(__file__).resolve().parent.parent / "cells"
    library = subcircuits([folder / name for name in WRAPGATE_FILES])
    devices = flatten(library, "wrapgate")
    ports = library["wrapgate"][0]

    # Lay out each row's tiles from the left, and its tie's line down the left end
    rows, used = [], {}
    for well, names in WRAPGATE_ROWS:
        row = {"well": well, "tiles": [], "lines": [], "obstacles": []}
        x = 0.0
        for name in names:
            model, nets, parameters = devices[name.split()[-1]]
            fingers = int(parameters.get("ng", 1))
            if name.startswith("dummy"):
                nets = ["VDDA" if well == "pmos" else "VSS"] * 3
            else:
                used[name] = used.get(name, 0) + 1
            width, height, lines, draw = tile(layout, model, nets, parameters, fingers)
            row["tiles"].append((x, width, height, model, draw))
            row["lines"] += [(x + dx, dy, net) for dx, dy, net in lines]
            if model == "cap_cmim":
                row["obstacles"] += [x + dx for dx, dy, net in lines]
            x += width + TILE_GAP
        row["width"] = x - TILE_GAP
        row["height"] = max(height for x, width, height, model, draw in row["tiles"])
        row["tie"] = 1.0 if well == "pmos" else 0.78
        row["lines"].append((-1.2, row["height"] + TIE_GAP + 0.3, "VDDA" if well == "pmos" else "VSS"))
        rows.append(row)
    wrong = {name for name in devices if used.get(name, 0) != int(devices[name][2].get("ng", 1))}
    assert not wrong, f"rows place these devices wrongly: {sorted(wrong)}"

    # Give every net that spans channels, or is a port, a Metal3 riser
    # A riser takes the first free place nearest the middle of its terminals, kept
    # clear of risers that share a channel with it and of the capacitors' via stacks.
    count = len(rows)
    channels = {}
    for index, row in enumerate(rows):
        for x, dy, net in row["lines"]:
            channels.setdefault(net, {}).setdefault(index, []).append(x)
    risers = {}
    order = sorted(channels, key=lambda net: (net not in SUPPLIES, net not in ports, net not in PAIRED,
                                              -len(channels[net]), net))
    for net in order:
        spread = channels[net]
        if len(spread) < 2 and net not in ports:
            continue
        low = -1 if net in TOP_PORTS else min(spread)
        high = count if net in ports and net not in TOP_PORTS else max(spread)
        width = RISER_SUPPLY if net in SUPPLIES else RISER
        xs = [x for index in spread for x in spread[index]]
        middle = sum(xs) / len(xs)
        if PAIRED.get(net) in risers:
            middle = risers[PAIRED[net]][0]
        crossed = [rows[index] for index in range(low + 1, min(high, count - 1) + 1)]
        for step in range(4000):
            x = snap(middle + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            clear = all(abs(x - other[0]) >= (width + other[3]) / 2 + (1.4 if net in PAIRED or name in PAIRED else 0.4)
                        for name, other in risers.items() if other[1] <= high and low <= other[2])
            clear = clear and all(abs(x - obstacle) >= width / 2 + 0.5 for row in crossed for obstacle in row["obstacles"])
            if clear:
                break
        else:
            raise RuntimeError(f"no room for the riser of {net}")
        risers[net] = (x, low, high, width)

    # Pack each channel's spans into tracks
    for index, row in enumerate(rows):
        spans = {}
        for x, dy, net in row["lines"]:
            spans.setdefault(net, [x, x])
            spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
        for net, (x, low, high, width) in risers.items():
            if net in spans:
                spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
        row["spans"] = {net: (x1 - 0.3, x2 + 0.3) for net, (x1, x2) in spans.items()}
        row["track"] = tracks(row["spans"])

    # Stack the rows from the top: tie, devices, then the channel below them
    y = 0.0
    for row in rows:
        row["tie_y"] = y - row["tie"]
        row["y"] = row["tie_y"] - TIE_GAP - row["height"]
        row["track_y"] = {net: row["y"] - 1.0 - index * WIRE_PITCH for net, index in row["track"].items()}
        y = row["y"] - 1.0 - (max(row["track"].values()) + 1) * WIRE_PITCH
    top, bottom = 1.0, y

    for row in rows:
        base, right = row["y"], row["width"]

        # Place the devices, the tie across the row and the well, implant and oxide round them
        for x, width, height, model, draw in row["tiles"]:
            draw(cell, x, base)
        kind = "ntap1" if row["well"] == "pmos" else "ptap1"
        place(cell, device(layout, kind, w=f"{snap(right + 2.1):.3f}u", l=f"{row['tie']}u"), -1.6, row["tie_y"])
        mos = [(x, width, height) for x, width, height, model, draw in row["tiles"] if model.startswith("sg13_hv")]
        if mos:
            left, end = mos[0][0], mos[-1][0] + mos[-1][1]
            tallest = max(height for x, width, height in mos)
            rect(cell, "ThickGateOx", left - 0.7, base - 0.75, end + 0.7, base + tallest + 0.62)
        if row["well"] == "pmos":
            rect(cell, "NWell", -2.22, base - 0.62, right + 1.12, row["tie_y"] + row["tie"] + 0.62)
            rect(cell, "pSD", left - 0.18, base - 0.4, end + 0.18, base + tallest + 0.4)

        # Run each terminal down to its net's track
        for x, dy, net in row["lines"]:
            y = row["track_y"][net]
            rect(cell, "Metal1", x - LINE / 2, y - 0.145, x + LINE / 2, base + dy)
            track_via(cell, x, y)

        # Draw the tracks and drop each riser onto its tracks
        for net, (x1, x2) in row["spans"].items():
            y = row["track_y"][net]
            rect(cell, "Metal2", x1, y - 0.15, x2, y + 0.15)
            if net in risers:
                via(cell, "Metal2", "Metal3", risers[net][0], y)

    # Draw the risers and label the ports at their edges
    for net, (x, low, high, width) in risers.items():
        levels = [row["track_y"][net] for row in rows if net in row["track_y"]]
        y1 = bottom if high == count else min(levels) - 0.2
        y2 = top if low == -1 else max(levels) + 0.2
        rect(cell, "Metal3", x - width / 2, y1, x + width / 2, y2)
        if net in ports:
            y = top - 1.0 if low == -1 else bottom
            pin(cell, "Metal3", net, x - width / 2, y, x + width / 2, y + 1.0)
    return cell


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    # Draw each cell and write it with its subcells
    cells = [switch(layout, "tgate", 2.5, 5.0), switch(layout, "tgate_half", 1.25, 2.5),
             switch(layout, "tgate_precharge", 0.875, 1.75), caparray(layout), ota(layout),
             wrapgate(layout)]
    for cell in cells:
        options = pya.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(str(folder / f"{cell.name}.gds"), options)
        box = cell.dbbox()
        print(f"wrote {folder / cell.name}.gds: {box.width():.2f} x {box.height():.2f} um")


main()
