# Test cells for the template check

import klayout.db as db


def add_cell(layout, layers, figures, name, width, changes=None, omit=(), extra=()):
    figures = dict(figures, **(changes or {}))
    cell = layout.create_cell(name)

    def draw(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layers[layer])).insert(db.DBox(x0, y0, x1, y1))

    # Draw the boundary and rails
    draw("prBoundary", 0, 0, width, figures["site_height"])
    for pin in ("vss", "vdd"):
        if f"rail_{pin}" not in omit:
            draw("Metal1", 0, figures[f"rail_{pin}_y0"], width, figures[f"rail_{pin}_y1"])

    # Draw the wells and implants past the side edges
    nwell = figures["nwell_overhang"]
    draw("NWell", -nwell, figures["nwell_y0"], width + nwell, figures["nwell_y1"])
    psd = figures["psd_overhang"]
    for band in ("psd_low", "psd_high"):
        draw("pSD", -psd, figures[f"{band}_y0"], width + psd, figures[f"{band}_y1"])

    # Draw the taps
    for pin in ("vss", "vdd"):
        if f"tap_{pin}" not in omit:
            draw("Activ", 0, figures[f"tap_{pin}_y0"], width, figures[f"tap_{pin}_y1"])

    for layer, box in extra:
        draw(layer, *box)
    return cell


def write_cells(path, template, cells):
    layout = db.Layout()
    layers = {name: tuple(source) for name, source in template["layers"].items()}
    for cell in cells:
        add_cell(layout, layers, template["template"], **cell)
    layout.write(str(path))
    return path
