# Timing core layout plot
# Generates doc/layout_core.png from build/layout/core.gds (make layout-plot).

import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
source = os.path.join(ROOT, "build", "layout", "core.gds")
target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "layout_core.png")

# Fail on a missing layout rather than plot an empty view
if not os.path.isfile(source):
    sys.exit(f"no layout at {source}, run make layout first")

print(f"reading {os.path.normpath(source)}")
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# Save a small image
view.save_image(target, 700, 800)
print(f"wrote {os.path.normpath(target)}, {os.path.getsize(target)} bytes")
