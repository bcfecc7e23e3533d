# Test inputs of the flow bench's parser (tests/test_flow.py)

Excerpts of the flow's own reports, written by this project's flow (`make flow`, flow/run.sh) on
rx_core; none is a full run.

- clean/: a routed run with no router violation. 5_route_drc.rpt whole (empty: the router ended
  with none); 5_2_route.log cut to its iteration lines ('Number of violations', the tables below
  them) and its last line; 6_finish.rpt from its start to the end of its min-path section;
  6_rx_slack_slow.rpt and 6_rx_slack_fast.rpt whole (flow/sta_corner.tcl). Its corner reports
  were written with the register port's budgets of the present SDC, its 6_finish.rpt with the
  earlier ones (4 ns in, 2.5 ns out), hence its -0.95 ns there.
- violations/: the router's DRC report of the same design stopped after its first iteration
  (detailed_route -droute_end_iter 1), cut to its first entries.
