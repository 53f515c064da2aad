from plmuller.pcell.geometry import Canvas
from plmuller.pcell.library import place
from plmuller.rules import rules


def template(layout, top, sites):
    # rails, ties, NWell, pSD and prBoundary of a cell of so many sites
    r = rules()
    width = round(sites * r.site, 3)
    values = {"width": f"{width:g}"}
    place(layout, top, "tie", dict(values, kind="substrate"))
    place(layout, top, "tie", dict(values, kind="well"))
    place(layout, top, "rail", dict(values, name="VSS"))
    place(layout, top, "rail", dict(values, name="VDD"))

    canvas = Canvas(layout, top)
    low, high = r.number("nwell", "y")
    beyond = r.number("nwell", "beyond")
    canvas.box("NWell", -beyond, low, width + beyond, high)
    low, high = r.number("psd", "pmos_y")
    beyond = r.number("psd", "beyond")
    canvas.box("pSD", -beyond, low, width + beyond, high)
    canvas.box("prBoundary", 0, 0, width, r.height)
    return width
