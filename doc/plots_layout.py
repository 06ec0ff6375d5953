# Picture of a block's layout in the kit's layer colours, for doc/plots.tcl
# to frame with axes in um. Run by make plots:
#   klayout -zz -r doc/plots_layout.py -rd gds=GDS -rd lyp=LYP -rd png=PNG
import sys

import pya

HEIGHT = 300

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# boundary outline off, it only frames the drawing
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) == (235, 4):
        layer.visible = False

cell = view.active_cellview().cell
box = cell.dbbox()
if box.empty():
    sys.exit(f"{gds} has an empty top cell {cell.name}")

# The picture's pixels cover the box exactly, so that the axes drawn
# around it are true to scale.
width = round(HEIGHT * box.width() / box.height())
view.save_image_with_options(png, width, HEIGHT, 0, 2, 0, box, False)

# where the picture lies, for the plot around it
with open(png + ".box", "w") as stream:
    stream.write("# written by doc/plots_layout.py: klayout -zz -r doc/plots_layout.py"
                 f" -rd gds={gds} -rd lyp={lyp} -rd png={png}\n")
    stream.write(f"{cell.name} {box.left} {box.bottom} {box.right} {box.top} {width} {HEIGHT}\n")
print(f"plots: {png} from {gds}")
