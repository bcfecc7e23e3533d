# After the floorplan (POST_FLOORPLAN_TCL): a buffer, wclk_root, after the word clock's divider
# (rx_deser2's word_clk register), driving every register of the word clock; the constraints are
# then read again, and rx_core.sdc generates the word clock on its output. With the generated clock
# on the divider's own output, the port buffer on that net made the tree builder skip the word
# clock (CTS-0105) and the data repair buffered it instead (7.8 ns of latency in the first run);
# 'signoff help closing' also has the tree builder crash there. The divider's output keeps its
# feedback inverter and the word_clk port.
set div_q [get_pins -of_objects [all_registers -rise_clock ck250] -filter "direction==output"]
set sinks [all_registers -clock word_clk -clock_pins]
set root [insert_buffer -buffer_cell sg13g2_buf_8 -net [get_full_name [get_nets -of_objects $div_q]] \
  -load_pins $sinks -buffer_name wclk_root]
# insert_buffer numbers the name it is given; the constraints look for wclk_root itself. The tree
# builder takes a net driven by a buffer that the flow inserted (source TIMING) for a tree already
# built and skips it (CTS-0105); marked as the netlist's own, it roots the word clock's tree.
set inst [[ord::get_db_block] findInst [get_full_name $root]]
$inst rename wclk_root
$inst setSourceType NETLIST
source $::env(RX_SDC)
puts "post_floorplan: wclk_root drives [llength $sinks] word-clock registers"
