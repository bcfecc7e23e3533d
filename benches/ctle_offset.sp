ctle_offset: CTLE output offset at the slicer inputs with its input zeroed (one mismatch sample)
* rx_term zeroes inp/inn at its vcm (zero = vdd); the CTLE's output difference is then the offset
* that every slicer's trim must take out (the architecture, Blocks, ctle row; DR-12).
* Loads as in the lane: 10 fF wire at inp/inn, 40 fF at sp/sn (two slicer pairs and wire).
* Signoff supplies models, corner, seed and the cells rx_term and ctle.
Vdd vdd 0 {vdd}
Vzero zero 0 {vdd}
xterm padp padn inp inn zero vdd 0 rx_term
cwip inp 0 10f
cwin inn 0 10f
xctle inp inn sp sn vdd 0 ctle
clp sp 0 40f
cln sn 0 40f
.control
op
let offset_at_slicer_mv = (v(sp) - v(sn)) * 1000
let ctle_cm_v = (v(sp) + v(sn)) / 2
print offset_at_slicer_mv ctle_cm_v
.endc
.end
