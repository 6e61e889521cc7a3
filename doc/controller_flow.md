# Controller flow

ifc_ctrl is taken through the stock OpenROAD flow scripts on sg13g2_stdcell, from the RTL to a routed and filled layout. The flow is used where it is installed ($FLOW_HOME), and the project holds only its own configuration (flow/config.mk), constraints (flow/ifc_ctrl.sdc), track and global routing settings, the run script and the timing script.

## Running the flow

You run the whole flow with `make flow`, which calls `flow/run.sh build/flow`. The script takes the folder for the flow's work as its only argument, clears any earlier run in it and runs the stages synth, floorplan, place, cts, route and finish, each with its own log (make_STAGE.log) in that folder. It refuses a folder inside $FLOW_HOME. The results are in build/flow/results/ihp-sg13g2/ifc_ctrl/base (6_final.odb, 6_final.v, 6_final.spef, 6_final.gds). Every step runs on at most 2 threads, and the whole flow takes about 2 minutes.

The flow bench runs the same script inside its own run folder:

    signoff sim signoff/ifcounter.toml flow --corner typ

It then times the routed netlist with OpenSTA (flow/sta.tcl), once with the slow and once with the fast Liberty, each in its own session, with flow/ifc_ctrl.sdc and the SPEF that the flow extracted. It prints the worst setup and hold slack over both corners and every clock, and the violations left after detailed routing. The bench fails when a stage fails or a report is missing or cannot be read.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | The flow repairs setup and hold at both Liberty corners (1.08 V and 125 C, 1.32 V and -40 C) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | Repair leaves margin for the difference between the flow's timing and the bench's |
| CORE_UTILIZATION | 40% | The cells take 7,720 um2 after synthesis and 8,178 um2 after clock tree, hold and reset buffering, which ends at 43% (`make flow` at revision aaa148a) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | The Liberty fanout limit of 8 also holds on the clock tree |
| Tracks | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | The platform's tracks miss the cell grid |
| Global routing adjustment | 0.3 | Shorter routing on the cell-grid tracks |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | Decap cells are left out of the fill after detailed routing |

## Constraints

| Clock or port | Constraint |
|---|---|
| clk | 10 ns (100 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| fire | 200 ns with a 2.5 ns high time, asynchronous to clk |
| en, start, rst_n | Input delay 0 to 3 ns against clk, driven by sg13g2_buf_4 |
| Every output | Output delay 0 to 3 ns against clk, 10 fF load |
| rst_n | False path from the port |
| Cells and nets | Derate of 0.95 early and 1.05 late |

Only the toggle flop is clocked by fire. Its output crosses into clk through the synchroniser, and its reset comes from the clk domain while the channel is powered down, so the two clocks are declared asynchronous. rst_n is asserted asynchronously and released through the controller's own reset synchroniser, so the port carries no timed path, while every path from the synchronised reset to the registers is timed for recovery and removal against clk.

## Results

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack | 3.71 ns | 5.52 ns | setup_slack, at least 0 |
| Hold slack | 0.345 ns | 0.132 ns | hold_slack, at least 0 |
| Violations after detailed routing | 0 | | route_violations, at most 0 |

These figures come from the flow bench at revision aaa148a. The design holds 69 flip-flops and takes a die of 174 um by 174 um. The worst setup path runs from en through the next-state logic into the cycle counter, and the worst hold path is a register that holds its own value at the fast corner. Both corners use the one SPEF that OpenRCX extracted with the platform's rules, so the RC corners of the metal stack are not varied.
