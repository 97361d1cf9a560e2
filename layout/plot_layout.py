# SABLO layout pictures

import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["sablo_core", "sablo_header", "sablo_tank", "sablo_detector", "sablo_comparator"]
WIDTH = 1000

# Hide the thick-oxide and nitride markers, whose hatching covers the devices
HIDDEN = {(75, 20), (125, 20), (95, 20)}

# Show the floorplan's outlines, pin marks, routes and labels, and its blocks as boxes
FLOORPLAN_LAYERS = {(235, 4), (68, 16), (69, 16), (70, 16), (71, 16), (67, 16), (69, 20), (70, 20), (71, 20),
                    (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}
FLOORPLAN_WIDTH = 800
LABEL_SIZE = 2.5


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


def plot_floorplan():
    view = lay.LayoutView()
    view.load_layout("build/gds/sablo_floorplan.gds", True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("default-text-size", str(LABEL_SIZE))
    view.set_config("text-color", "#000000")
    view.set_config("inst-visible", "false")
    view.max_hier_levels = 1
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in FLOORPLAN_LAYERS
        view.set_layer_properties(layers, properties)
        layers.next()

    # Frame the floorplan and write the picture
    box = view.active_cellview().cell.dbbox()
    frame = box.enlarged(0.03 * box.width(), 0.03 * box.width())
    height = round(FLOORPLAN_WIDTH * frame.height() / frame.width())
    path = "doc/sablo_floorplan.png"
    view.save_image_with_options(path, FLOORPLAN_WIDTH, height, 0, 0, 0, frame, False)
    size = os.path.getsize(path) / 1000
    print(f"sablo_floorplan: {box.width():.2f} x {box.height():.2f} um, {size:.0f} kB in {path}")


def main():
    os.makedirs("doc", exist_ok=True)
    for name in CELLS:
        plot(name)
    plot_floorplan()


if __name__ == "__main__":
    main()
