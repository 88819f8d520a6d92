import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

gds, png, lyp, caption = sys.argv[1:5]
width, height = 760, 1000
shown = {1: "Activ", 5: "GatPoly", 8: "Metal1", 10: "Metal2", 19: "Via1", 29: "Via2", 30: "Metal3", 31: "NWell",
         49: "Via3", 50: "Metal4", 66: "Via4", 67: "Metal5", 125: "TopVia1", 126: "TopMetal1"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# Drawing layers and port labels only
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    visible = props.source_layer in shown and props.source_datatype in (0, 25)
    if props.visible != visible:
        props.visible = visible
        view.set_layer_properties(layers, props)
    layers.next()

layout = view.cellview(index).layout()
top = layout.top_cell()
bbox = top.dbbox()
margin = 0.04 * bbox.height()
view.zoom_box(db.DBox(bbox.left - margin, bbox.bottom - 2 * margin, bbox.right + margin, bbox.top + margin))
view.save_image(png, width, height)

# The caption goes into the PNG as a tEXt chunk, ahead of the image end
with open(png, "rb") as handle:
    data = handle.read()
chunk = b"Description\0" + caption.encode("latin-1")
text = struct.pack(">I", len(chunk)) + b"tEXt" + chunk + struct.pack(">I", zlib.crc32(b"tEXt" + chunk))
end = data.rindex(b"IEND") - 4
with open(png, "wb") as handle:
    handle.write(data[:end] + text + data[end:])
