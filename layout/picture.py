# ----------------------------------------------------------------------------
# picture.py  PNG of the drawn transconductor from its GDS
# ----------------------------------------------------------------------------

import os
import struct
import sys
import zlib

import klayout.lay as lay

WIDTH  = 900
HEIGHT = 900


# A text chunk after the header says where the picture comes from
def stamp(path, text):
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + text.encode("ascii")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    source, target = sys.argv[1:]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)
    stamp(target, f"Written by layout/picture.py from {source} (make png)")


if __name__ == "__main__":
    main()
