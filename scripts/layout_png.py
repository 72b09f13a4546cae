# Layout picture for the datasheet

import klayout.lay as lay

print(f"layout_png: drawing {gds}")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 300)
print(f"layout_png: wrote {png}")
