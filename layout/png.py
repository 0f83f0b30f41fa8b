import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1800, 260)

layout = view.cellview(0).layout()
box = layout.top_cell().dbbox()
print(f"bbox {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} um, "
      f"{box.width():.2f} x {box.height():.2f} um, {box.area():.1f} um2")
