import os

import pya

GDS = globals().get('gds', 'build/gds/ormvel_core.gds')
PNG = globals().get('png', 'doc/core_layout.png')
PROPERTIES = os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp')

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.max_hier()

# Device and routing layers only; fill markers and text layers hide the drawing at this scale
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

box = view.cellview(0).cell.dbbox()
view.zoom_box(box.enlarged(pya.DVector(5, 5)))
width = 1600
view.save_image(PNG, width, max(200, int(width * (box.height() + 10) / (box.width() + 10))))
print(f'{PNG}: {os.path.getsize(PNG)} bytes')
