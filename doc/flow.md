# The calibration logic through OpenROAD

`rtl/cal_ctrl.sv` goes from SystemVerilog to a routed GDS through the kit's stock
OpenROAD-flow-scripts (platform ihp-sg13g2, sg13g2_stdcell) by one script, `flow/run.py`. The
`flow` bench of `signoff/orange-lift.toml` runs it in its own run folder and judges the rows
flow_setup, flow_hold and flow_violations; `make flow` runs it into `build/flow/` and draws
`doc/plots/cal_ctrl_layout.png`.

## Settings

| item | setting | why |
|---|---|---|
| front end | Yosys read_slang | enum types and size casts of the RTL |
| clock | clk, 50 ns (20 MHz); uncertainty 0.5 ns setup, 0.1 ns hold | the converter's clock; its source's jitter, and skew beyond the built tree |
| en, por_n, loss | false path | asynchronous; each clears the two-flop synchroniser at once, and the synchroniser releases the sequencer on the clock (the release is timed as recovery and removal) |
| dec | input delay 25 ns max, 0 min, driven by sg13g2_inv_1 | COMP through the decision chain, asynchronous, read on the last of 8 clocks after the trim last changed |
| outputs | output delay 25 ns max, 0 min, 20 fF load | static levels, each into a kit buffer (sg13g2_buf_1) ahead of the analog blocks |
| derate | -early 0.95, -late 1.05 | in the SDC, so the flow repairs against it, and again in the routed timing |
| corners | CORNERS = slow fast (1.08 V 125 C, 1.32 V -40 C Liberty) | the stock flow repairs one corner without it |
| floorplan | CORE_UTILIZATION 30, PLACE_DENSITY 0.60 | a small block inside the stock power ring |
| tracks | 0.48 um in x, 0.42 um in y on Metal1 to Metal5; global-routing adjustment 0.3 | the platform's tracks miss the cells' grid |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 | Liberty's fanout limit of 8 binds the tree too |
| repair | SKIP_CTS_REPAIR_TIMING 1; after the tree, the SDC again, repair_timing, detailed placement (`flow/post_cts.tcl`); margins 0.1 ns | repair with the tree's propagated latency |
| fillers | sg13g2_fill_1 and _2 only, placed before detailed routing (`flow/pre_route.tcl`) | decap cells left out, as signoff's closing notes for ihp-sg13g2 advise; the router's DRC count then covers the fillers |
| antennas | the stock repair after detailed routing (up to 5 passes) | |
| cores | NUM_CORES 2; no OR_SEED set | CI on every landing |

## How the figures are read

After the flow, one OpenROAD session per corner loads `6_final.odb` with the SPEF that the flow
extracted (OpenRCX), only that corner's Liberty, `flow/constraint.sdc`, propagated clocks and the
5% derate (`flow/sta.tcl`), and reports into `reports/.../sta_slow.rpt` and `sta_fast.rpt`.
`setup_slack_ns` and `hold_slack_ns` are the worst of both corners; recovery and removal checks
of the synchroniser's release are among them. `violations` is the routing DRC count of the last
detailed route (its report and its log must agree) plus the nets with antenna violations in the
final odb (check_antennas). The script exits non-zero on a failed step, a missing report, an
unread line, a warning of check_setup (an unclocked register or an unconstrained endpoint) or a
design with no timed endpoint.

## Figures

`make flow` (run folder build/flow/) on the commit that added this page, and the signoff bench
run build/flow-try (signoff sim signoff/orange-lift.toml flow --corner typical), gave the same
figures, from the routed layout with extracted wires:

| figure | value |
|---|---|
| setup slack, worst (slow) | 22.89 ns (fast: 23.83 ns) |
| hold slack, worst (fast) | 0.094 ns (slow: 0.365 ns) |
| routing DRC + antenna violations | 0 + 0 |
| max slew, capacitance, fanout violators | 0, 0, 0 at both corners |
| cells (without fillers) | 145: 25 flip-flops, 84 logic cells and inverters, 8 clock buffers and inverters, 28 buffers (port, fanout and hold repair; 7 of them for hold) |
| cell area | 2400 um2, 36% of a 6668 um2 core |
| block | 119.44 x 119.44 um with its power ring |
| run time | about 2 minutes (flow 121-139 s on 2 cores) |

The flow's own final report agrees: 22.89 ns setup at slow, 0.09 ns hold at fast.

Not run: KLayout DRC of the GDS against the kit's deck, LVS (the flow's `make lvs` fails as
installed), timing at the typical Liberty corner, and timing of the layout against the
converter's own corners (slow at -40 C, slow_hot at 105 C): the Liberty's slow corner is
1.08 V, 125 C.

![routed cal_ctrl](plots/cal_ctrl_layout.png)
