# The committed picture of the drawn pair: the GDS that `make layout` wrote, drawn with the kit's
# layer colours, every level of the hierarchy shown.
#   klayout -zz -r layout/png.py -rd gds=build/layout/specpair.gds -rd png=docs/img/specpair_layout.png
import pya

PROPS = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds, True)                                          # noqa: F821 (set by -rd)
import os                                                            # noqa: E402
view.load_layer_props(os.environ["PDK_ROOT"] + PROPS)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1000)                                      # noqa: F821
