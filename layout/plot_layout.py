# ----------------------------------------------------------------------------
# plot_layout.py    PNG of the fine line layout, run by klayout -zz
# ----------------------------------------------------------------------------

import pya

# gds, lyp and png come in with -rd
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1800, 420)
