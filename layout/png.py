# KLayout script: a small PNG view of a GDS (run with klayout -zz -rd gds=.. -rd png=.. -r layout/png.py).
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("no-stipple", "true")
view.load_layout(gds, 0)  # noqa: F821 (set with -rd)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))  # noqa: F821
