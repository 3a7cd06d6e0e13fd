# trim_sar on the stock OpenROAD flow

The trim SAR (rtl/trim_sar.sv) is placed and routed on IHP SG13G2 with the kit's stock OpenROAD flow (ORFS) and then timed at the slow and fast Liberty corners. The RTL goes in unchanged. The gated latch strobe is handled in the SDC.

## Running

From the project root:

    make flow

which runs `bash flow/run_flow.sh`. The script empties build/flow, runs synthesis, floorplan, placement, CTS and routing with two threads, and then times the routed database in one OpenROAD session for each corner, with only that corner's Liberty loaded. It prints three figures:

    setup_slack_ns = 8.835
    hold_slack_ns = 0.127
    route_violations = 0

If a step fails, a report is missing or a number can't be parsed, the script exits with status 1 and prints no figure. FLOW_HOME and PDK_ROOT default to /opt/orfs/flow and /opt/pdk. Everything the flow writes stays under build/flow, and nothing is written into the flow or the kit.

| File | Contents |
|---|---|
| config.mk | ORFS design configuration |
| constraint.sdc | clock, strobe, port delays and derates |
| run_flow.sh | the whole run and the figures |
| timing.tcl | extraction and timing at one corner |
| make_tracks.tcl | routing tracks on the cells' grid |
| fastroute.tcl | global routing layers and capacity |
| fill.tcl | fill cells ahead of detailed routing |

The run leaves the ORFS log in build/flow/flow.log, the flow's own results, logs and reports under build/flow/{results,logs,reports}/ihp-sg13g2/trim_sar/base, and the final timing in build/flow/timing (a log, a report with the worst paths and check_setup, the SPEF and the raw figures for each corner).

## Figures

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst max-delay slack over both corners (setup, recovery and the strobe gate's setup check) |
| hold_slack_ns | worst min-delay slack over both corners (hold, removal and the strobe gate's hold check) |
| route_violations | detailed-routing DRC violations (the router's final count) plus antenna violations from check_antennas on the routed database |

Both slacks include a derate of 0.95 early and 1.05 late on cells and nets. The figures below come from `make flow` run on an empty build/flow on this machine (OpenROAD 26Q2, Yosys 0.69), which took 45 s of wall time. A second run gave a bit-identical routed database.

| Corner | Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 8.835 | 0.368 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 9.394 | 0.127 |

Routing ended with no DRC or antenna violation. The design has 1459 um² of cells at 38% utilization and about 1.9 mm of wire on Metal2 to Metal4. The worst setup path at both corners is a code register to its output port, against the DAC's settling budget. The worst hold path at the fast corner is done's own feedback loop.

## Constraints

The clock is 100 ns (10 MHz) with 0.2 ns setup and 0.05 ns hold uncertainty. Every input is driven by sg13g2_buf_4 and every output carries 10 fF.

| Port | Constraint | Why |
|---|---|---|
| clk | 100 ns clock | bench clock |
| comp | 1 ns (min) to 10 ns (max) after the falling edge of clk | the latch fires on the falling edge, decides within 10 ns and holds its result until the next decision |
| enable, rst_n | 0 ns (min) to 20 ns (max) after the rising edge | enable goes through the synchroniser, rst_n is timed for recovery and removal |
| code[5:0], done | 40 ns before the falling edge (max), 0 ns (min) | the DAC needs 40 ns to settle before the latch decides |
| strobe | generated clock on the gate's output | see below |

The derate is set in the SDC, so the flow repairs against it, and is set again in timing.tcl before the final figures.

## The strobe

The RTL makes the latch strobe as `~clk & busy`. After synthesis this is a single gate (currently `_48_`, a sg13g2_nor2_1 of clk and the inverted busy) followed by the port buffer. Synthesis picks the gate's name, so the SDC finds the gate by walking back from the strobe port past buffers, and puts an inverted, combinational generated clock named `strobe` on its output. The kit's lgcp cell is not used because the platform lists it as don't-use.

OpenSTA infers no clock gating check on this gate, because the strobe clocks nothing inside the block. A glitch on the strobe would fire the latch, so the SDC adds the check by hand as two data checks at the gate. The enable input must not change before the rising edge of clk has closed the gate (hold) and must settle before the falling edge opens it (setup). OpenSTA times data checks as zero-cycle paths, so two multicycle settings move them to those edges. In the clean run the gate's hold margin is 0.182 ns at the fast corner and its setup margin is 49.5 ns.

## Flow settings

These are the settings that differ from the stock ihp-sg13g2 configuration:

- CORNERS = slow fast, with the kit's slow_1p08V_125C and fast_1p32V_m40C Liberty files from $PDK_ROOT, so repair sees both corners. HOLD_SLACK_MARGIN is 0.1 ns.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, because Liberty's fanout limit of 8 also binds the clock tree.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (make_tracks.tcl), which match the cells' grid, and a global routing layer adjustment of 0.3 (fastroute.tcl).
- Fill cells sg13g2_fill_1, _2, _4 and _8 without decap cells, placed just before detailed routing (PRE_DETAIL_ROUTE_TCL), so the router's DRC count covers the filled rows.
- CORE_UTILIZATION = 30 and PLACE_DENSITY = 0.6.

The run stops after routing. The finish stage, GDS and the flow's `make lvs` (which fails as installed) are not run.

## Known limits

- check_setup reports strobe as an output without set_output_delay. The port carries the generated clock, and busy's timing is already checked at the gate.
- Extraction uses the platform's single OpenRCX rules file at both corners, so there is no separate max and min RC. The 5% derate is the only wire margin.
- Port delays count from the ideal clock edge at clk, not from the mean clock arrival at the registers that signoff uses for port budgets. The clock tree adds about 0.45 ns at the slow corner, which is small against the budgets above.
