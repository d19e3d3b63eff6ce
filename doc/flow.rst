tune_fsm through OpenROAD
=========================

The tuning FSM (rtl/tune_fsm.sv) is taken from RTL to a routed block by the
stock OpenROAD-flow-scripts flow of the kit ($FLOW_HOME), platform sky130hd,
at 20 MHz. One command runs the flow and then prints three figures of the
result (setup_slack_ns, hold_slack_ns and violations):

- ``python3 -m rapidtune.flow`` (rapidtune/flow.py) runs the flow on
  flow/config.mk and flow/constraint.sdc, then times the final block and checks
  its routing.
- ``make flow`` runs the same command into build/flow.
- The sign-off bench fsm_flow (signoff/rapidtune.toml) runs it in $SIGNOFF_DIR
  and judges the rows fsm_setup, fsm_hold and fsm_route.

Every file the flow writes stays in the run folder (WORK_HOME is set to it).
Before a run, the command empties the run folder's logs, objects, reports and
results, so no report of an older run can be read. A run that fails, a missing
report or a line that can't be parsed ends the command with an error and no
figure. With PDK_ROOT pointing to a missing folder, for example, the command
stopped at synthesis, printed the flow's last lines and exited with 1.

Flow
----

- Synthesis reads the SystemVerilog with yosys's built-in slang front end
  (``SYNTH_HDL_FRONTEND = slang``), because the RTL uses typedef enum and
  always_ff.
- The flow repairs timing at two corners (``CORNERS = slow fast``) with a hold
  margin of 0.1 ns and a setup margin of 0.1 ns.
- The floorplan is sized by a core utilisation of 35% and a 4 um core margin.
- OR_SEED is 1, the flow's only seed. NUM_CORES is the number of cores that
  the process may use, at most 4.

After the flow, flow/sta.tcl loads 6_final.odb with one corner's Liberty
alone, reads flow/constraint.sdc (with its derate) and the flow's 6_final.spef
from OpenRCX, propagates the clock and prints the worst setup and hold slack.
The command runs it once for each corner that the flow's configuration lists
and takes the worst of each. Recovery and removal checks of the reset flops
are included. flow/checks.tcl runs the detailed router's DRC check and the
antenna check on 6_final.odb, and the command adds the two counts.

Corners and constraints
-----------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty (sky130_fd_sc_hd)
   * - slow
     - ss_n40C_1v60
   * - fast
     - ff_n40C_1v95

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clock clk
     - 50 ns, 0.25 ns of uncertainty for setup and hold
   * - derate
     - 0.95 early, 1.05 late (``set_timing_derate``)
   * - input delay (rst_n, start_code, a_above_b)
     - 10 ns (20% of the period), driven by sky130_fd_sc_hd__buf_2
   * - output delay (code, sample_a, sample_b, det_reset, compare, done)
     - 10 ns (20% of the period), 10 fF load

Results
-------

The figures below come from ``signoff sim signoff/rapidtune.toml fsm_flow
--corner tt`` on commit b99cd19. They are measured on the routed, final block
(6_final.odb with its extracted 6_final.spef), derated.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Reported
     - Limit
   * - setup slack
     - 12.234 ns
     - 13.879 ns
     - 12.234 ns
     - at least 0
   * - hold slack
     - 0.847 ns
     - 0.101 ns
     - 0.101 ns
     - at least 0
   * - violations (routing DRC plus antenna)
     -
     -
     - 0
     - at most 0

The bench took 1 min 33 s of wall time with NUM_CORES = 4. The same command
under ``taskset -c 0,1`` (NUM_CORES = 2, build/flow_two_cores) printed the
same three figures to the last digit.

The worst setup path runs from the falling-edge flop hold_early to the output
sample_a. It is due 10 ns before the next rising edge and has 15 ns. The worst
hold slack sits at the hold margin, where the flow's hold repair stopped at the
fast corner.

The block, from the same run:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 77.2 um by 77.2 um (5,965 um2), core 4,504 um2
   * - standard cells
     - 242, of which 30 flip-flops, 121 logic cells, 31 timing repair buffers, 8 clock buffers and inverters, 52 tap cells
   * - utilisation
     - 48%
   * - fill cells
     - 396

What was not run
----------------

- The flow's ``make lvs`` fails as installed on sky130hd (its deck can't read
  a resistor of the cells' CDL) and is not used.
- No gate-level simulation or equivalence check of the routed netlist was run.
- KLayout's DRC deck of the platform is not part of the bench. It was run once
  on the GDS of a run in build/flow, as the flow's target ``drc`` on
  flow/config.mk with WORK_HOME set to build/flow (12 s), and reported 0
  violations (reports/sky130hd/tune_fsm/base/6_drc_count.rpt).

Failures met
------------

None so far. The first configuration (the one committed) routed without
violations and met both slacks at its first run.
