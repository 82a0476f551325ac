import pya

view = pya.LayoutView()
view.load_layout("build/layout/pemrx_core.gds", "sg13g2")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image("doc/pemrx_core.png", 900, 1000)
