import pya

found = pya.Library.library_by_name("plmuller")
if found is None:
    print("no library plmuller")
else:
    layout = pya.Layout()
    for name in sorted(found.layout().pcell_names()):
        cell = layout.create_cell(name, "plmuller", {})
        box = cell.dbbox()
        print(f"pcell {name} {box.width():.3f} x {box.height():.3f}")
