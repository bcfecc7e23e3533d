"""The CTLE's own noise at one corner: the stage driven by ideal sources at rx_term's vcm (a
noiseless copy of it), 40 fF per output node. Prints the output density and the input-referred
density (over the CTLE's differential gain) at 10 MHz and 1 GHz, and the output rms over
1 MHz..20 GHz. The front end's noise with the termination and the source is in fe_pulse.

  python3 benches/fe_noise.py CORNER
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402


def main():
    c = common.corner(sys.argv[1] if len(sys.argv) > 1 else None)
    folder = common.ROOT / "build/work/fe_noise" / c["name"]
    root = common.ROOT / "circuits"
    deck = common.header(c) + (root / "rx_term.spice").read_text() + (root / "ctle.spice").read_text() + """
Vdd vdd 0 {vdd}
Vzero zero 0 {vdd}
xterm padp padn tip tin zero vdd 0 rx_term
Ecm cm 0 vol='v(xterm.vcm)'
Vip inp cm dc 0 ac 0.5
Vin inn cm dc 0 ac -0.5
xctle inp inn sp sn vdd 0 ctle
clp sp 0 40f
cln sn 0 40f
.control
ac dec 20 1e6 2e10
let g = mag(v(sp)-v(sn))
wrdata g.txt g
noise v(sp,sn) vip dec 20 1e6 2e10
setplot noise1
wrdata n.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
"""
    try:
        log = common.run_ngspice(deck, folder, "noise")
    except common.BenchError as e:
        common.fail(str(e))
    g = np.loadtxt(folder / "g.txt")
    n = np.loadtxt(folder / "n.txt")
    f, on = n[:, 0], n[:, 1]
    inz = on / np.interp(f, g[:, 0], g[:, 1])
    print(f"ctle_out_nv_1g = {np.interp(1e9, f, on) * 1e9:.2f}")
    print(f"ctle_in_nv_10m = {np.interp(1e7, f, inz) * 1e9:.2f}")
    print(f"ctle_in_nv_1g = {np.interp(1e9, f, inz) * 1e9:.2f}")
    print(f"ctle_out_rms_mv = {common.values(log)['onoise_total'] * 1e3:.3f}")


if __name__ == "__main__":
    main()
