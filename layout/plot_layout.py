# SABLO layout pictures

import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["sablo_core", "sablo_header", "sablo_tank", "sablo_detector"]
WIDTH = 1000

# Hide the thick-oxide and nitride markers, whose hatching covers the devices
HIDDEN = {(75, 20), (125, 20), (95, 20)}


def plot(name):
    view = lay.LayoutView()
    view.load_layout(f"build/gds/{name}.gds", True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()

    # Caption the cell with a ruler across its top edge
    box = view.active_cellview().cell.dbbox()
    caption = db.DPoint(box.left, box.top + 0.06 * box.height())
    ruler = lay.Annotation()
    ruler.p1 = caption
    ruler.p2 = db.DPoint(box.right, caption.y)
    ruler.style = lay.Annotation.StyleLine
    ruler.fmt = f"{name}  {box.width():.2f} x {box.height():.2f} um"
    ruler.main_position = lay.Annotation.PositionCenter
    view.insert_annotation(ruler)

    # Frame the cell and its caption and write the picture
    frame = box.enlarged(0.04 * box.width(), 0.04 * box.height()) + db.DPoint(caption.x, caption.y + 0.06 * box.height())
    height = round(WIDTH * frame.height() / frame.width())
    path = f"doc/{name}.png"
    view.save_image_with_options(path, WIDTH, height, 0, 0, 0, frame, False)
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {os.path.getsize(path) / 1000:.0f} kB in {path}")


def main():
    os.makedirs("doc", exist_ok=True)
    for name in CELLS:
        plot(name)


if __name__ == "__main__":
    main()
