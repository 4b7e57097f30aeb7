import klayout.db as db

from kawcap.layout.draw import LayoutError, Rules


class Canvas:
    def __init__(self, rules, name):
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = rules.kit["dbu"]
        self.cell = self.layout.create_cell(name)

    def layer(self, pair):
        return self.layout.layer(*pair)

    def draw(self, sheet):
        for name, boxes in sheet.boxes.items():
            shapes = self.cell.shapes(self.layer(self.rules.layer(name)))
            for box in boxes:
                shapes.insert(box)

    def label(self, metal, text, box):
        """A port: its text at the centre of box on the label purpose, and box on the pin purpose."""
        centre = box.center()
        place = db.Trans(self.rules.down(centre.x), self.rules.down(centre.y))
        self.cell.shapes(self.layer(self.rules.kit["labels"][metal])).insert(db.Text(text, place))
        self.cell.shapes(self.layer(self.rules.kit["pins"][metal])).insert(box)

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def finish(rules, name, sheet, ports, wanted):
    """A cell of sheet's shapes with every wanted port labelled on its metal."""
    canvas = Canvas(rules, name)
    canvas.draw(sheet)
    for port in wanted:
        if port not in ports:
            raise LayoutError(f"{name}: the port {port} has no metal")
        metal, box = ports[port]
        canvas.label(metal, port, box)
    return canvas


def write_cells(sizing, outdir):
    """Draw every laid-out cell of a checked sizing, then write OUTDIR/CELL.gds for each.
    Returns {cell: (path, width, height)} in um."""
    from kawcap import cells, kits

    kit = kits.get(sizing["kit"])
    if kit.layout is None:
        raise LayoutError(f"{kit.name} has no layout rules yet, so its layouts are not drawn")
    rules = Rules(kit.layout)
    canvases = {name: cells.CELLS[name].plan(rules, sizing).draw() for name in cells.laid_out(kit.name)}

    outdir.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, canvas in canvases.items():
        path = outdir / f"{name}.gds"
        canvas.write(path)
        box = canvas.cell.bbox()
        written[name] = (path, box.width() * rules.kit["dbu"], box.height() * rules.kit["dbu"])
    return written
