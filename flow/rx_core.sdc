# rx_core: timing constraints for the kit's OpenROAD flow (flow/config.mk). Times in ns, loads in
# pF (the Liberty's units). The flow reads this file after synthesis and carries its own copy from
# step to step; it is read again after the floorplan (flow/post_floorplan.tcl), after the clock
# tree (flow/post_cts.tcl, with ::clock_tree_built set, when the word clock's budgets are taken
# from the tree's mean clock arrival, 'signoff help timing') and for each corner after routing
# (flow/sta_corner.tcl).

# --- clocks ---
# ck250: the lane's divider output, the capture clock of de/dodd (taken on its falling edge).
create_clock -name ck250 -period 4.0 [get_ports ck250]

# The word clock: the 2:1 stage's divider (rx_deser2: word_clk toggles on ck250's rising edge),
# 8 ns. It is generated on the output of the buffer that flow/post_floorplan.tcl puts after the
# divider to drive the word clock's registers (on the divider's own output the tree builder
# skipped it; 'signoff help closing' has it crash there); before that buffer exists (synthesis),
# on the divider's output pin.
set wclk_div [all_registers -rise_clock ck250]
if {[llength $wclk_div] != 1} { error "rx_core.sdc: expected one register on ck250's rising edge (the word clock's divider)" }
set wclk_pin [get_pins -quiet wclk_root/X]
if {![llength $wclk_pin]} { set wclk_pin [get_pins -of_objects $wclk_div -filter "direction==output"] }
create_generated_clock -name word_clk -source [get_ports ck250] -divide_by 2 $wclk_pin

if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

# --- derate: 5 % on every cell and net delay, early and late, at both Liberty corners (the
# architecture's Logic: slow and fast corners, 5 % derate) ---
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- drivers ---
# ck250: the divider's output inverter (1.2/2.4 um, circuits/div4.spice) is about the kit's
# sg13g2_buf_2 (1.48/2.24 um).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports ck250]
# de, dodd: each deser4 output flop drives through a 0.45/0.9 um inverter (circuits/dff.spice); the
# kit's weakest buffer, sg13g2_buf_1 (0.74/1.12 um), is the nearest.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {de[*] dodd[*]}]
# The register port and rst_n come from the chip's own logic: taken as sg13g2_buf_2.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]

# --- loads ---
# tapt: each line runs to both slicer pairs, 20 fF between blocks (circuits/rx_lane.spice) and up to
# 64 fF of wire inside each drawn pair (its extraction), with the tap devices' gates: 150 fF.
set_load 0.150 [get_ports {tapt[*]}]
# Trims: one pair's trim wire, up to 22 fF (its extraction), the trim devices (bit 5: 32 x 0.15 x
# 0.13 um, about 6 fF) and 20 fF between blocks: 50 fF.
set_load 0.050 [get_ports {trim_ep[*] trim_em[*] trim_op[*] trim_om[*]}]
# zero: rx_term's two 24 um series pmos gates and its switch gates (circuits/rx_term.spice, about
# 80 fF) and 20 fF between blocks: 100 fF.
set_load 0.100 [get_ports zero]
# Outputs to the chip's logic (word, word_clk, the register port, status): a few pins and about
# 50 um of wire, 10 fF.
set_load 0.010 [get_ports {word[*] word_clk reg_rdata[*] cal_done train_done fail}]

# --- the deserialisers' outputs, on ck250 ---
# de and dodd change once a ck250 period and hold for 4 ns (run record "DR-1 after the retime
# change", measured from ck250 at the divider's output, which is this clock's port, so with no
# reference pin). The phases the lane now has (the contracts, "Timing of the retimed decisions";
# circuits/deser4.spice): the even half loads on the first ck edge after ck250 rises, 1.0 ns less
# the divider's ck -> ck250 (111..211 ps), the odd half on the ckb edge 0.5 ns after that; each
# then adds the deserialiser's measured clock-to-q, ckl -> q (even 327..650 ps, odd 274..540 ps).
# Over tt, ss, ff and ss_cold that is de 1.213..1.439 ns and do 1.660..1.828 ns after ck250 rises;
# both bounds are applied at both Liberty corners.
set_input_delay -clock ck250 -max 1.439 [get_ports {de[*]}]
set_input_delay -clock ck250 -min 1.213 [get_ports {de[*]}]
set_input_delay -clock ck250 -max 1.828 [get_ports {dodd[*]}]
set_input_delay -clock ck250 -min 1.660 [get_ports {dodd[*]}]

# --- budgets on the word clock, counted from its mean arrival at the registers ---
source /opt/signoff/sdc.tcl
set wclk [at_mean_arrival word_clk]
# The register port: the chip's master drives it from word_clk's rising edge (the logic's
# datasheet: driven between word_clk's rising edges) and takes reg_rdata at the next rising edge.
# The 8 ns period is split in three: 3 ns for the master's clock-to-q and wire to our pins, 2 ns
# for the read (reg_addr to reg_rdata, combinational), 3 ns for the wire back and the master's
# setup. Inputs change at least 0.1 ns after the edge (a flop's clock-to-q at the fast corner);
# the master's hold needs nothing beyond the edge.
set_input_delay {*}$wclk -max 3.0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$wclk -min 0.1 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay {*}$wclk -max 3.0 [get_ports {reg_rdata[*]}]
set_output_delay {*}$wclk -min 0.0 [get_ports {reg_rdata[*]}]
# The word and status to the chip's logic, and the lane's controls (static while data runs): half
# a word clock period for their wire and the receiver's setup.
set_output_delay {*}$wclk -max 4.0 [get_ports {word[*] zero tapt[*] trim_ep[*] trim_em[*] trim_op[*] trim_om[*] cal_done train_done fail}]
set_output_delay {*}$wclk -min 0.0 [get_ports {word[*] zero tapt[*] trim_ep[*] trim_em[*] trim_op[*] trim_om[*] cal_done train_done fail}]

# --- reset ---
# rst_n asserts asynchronously and is released through a synchroniser in each domain (rx_deser2,
# rx_reset_sync), so its path to those synchronisers keeps a bound of one ck250 period and no
# hold check (the input delay only gives the bound a start).
set_input_delay -clock ck250 0.0 [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
