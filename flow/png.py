# The committed picture of the routed logic (docs/img/flow_routed.png): the flow's final GDS
# (build/flow/results/ihp-sg13g2/rx_core/base/6_final.gds, `make flow`) drawn with the kit's layer
# colours, every level of the hierarchy shown, Metal1 and the cells' inner layers hidden so that
# the routing (Metal2..Metal5) and the supply grid (TopMetal1, TopMetal2) show.
#   klayout -zz -r flow/png.py -rd gds=build/flow/results/ihp-sg13g2/rx_core/base/6_final.gds \
#     -rd png=docs/img/flow_routed.png
import os
import re

import pya

PROPS = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = re.compile(r"(Metal[2-5]|Via\d|TopMetal\d|TopVia\d)\.drawing")  # the wiring's layers

view = pya.LayoutView()
view.load_layout(gds, True)                                          # noqa: F821 (set by -rd)
view.load_layer_props(os.environ["PDK_ROOT"] + PROPS)
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = bool(SHOWN.fullmatch(lp.name))
    view.set_layer_properties(it, lp)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 1000)                                     # noqa: F821
