# writes doc/cmp_array_layout.png, the low end of the array (dummy and comparators 1 to 3),
# from build/gds/cmp_array.gds; run with klayout -zz -r from the project root

import os

import klayout.db as db
import klayout.lay as lay

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech")
pitch = 43.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/gds/cmp_array.gds", True)
view.load_layer_props(os.path.join(kit, "sky130A.lyp"))
view.max_hier()
view.zoom_box(db.DBox(-2.5, -1.0, 4 * pitch, 37.0))
view.save_image("doc/cmp_array_layout.png", 1600, 340)
