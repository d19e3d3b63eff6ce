Calibration bench: design failures
==================================

These are the problems met with the whole-circuit calibration transient, the bench
that runs the receiver through start-up with the FSM in d_cosim. Unless noted, the run
is the calibration bench at tt, 1.8 V, 27 C, start code 0.

Transient CPU time
------------------

The first landing's transient took 137 CPU s at tt from start 0 (search of 1.93 us),
against a budget of 120 s for the longest search. The step is held at 25 ps, so the
run makes about 40,000 time points a microsecond and its cost is the device
evaluation at each Newton iteration (81 of 110 s in a 3 us run, three iterations a
point). The d_cosim link costs about 7%.

- The beta multiplier's mirror units (17, 4, 4, 2 and 2 instances of one unit) were
  written as one multi-finger device each, and the nine control buffers became
  sky130_fd_sc_hd__buf_1. The circuit fell from 821 to 606 equations and the 3 us run
  from 110 to 73 CPU s. A single device of n fingers draws one mismatch sample whose
  spread is that of n units in parallel, so the mismatch runs are unchanged in
  distribution.
- ngspice's device bypass (.options bypass=1) saved another 22%, but it moved the held
  values by 0.5 to 2.4 mV against the full evaluation (same deck, same seed). That is
  the size of the decision budget, so we do not use it.
- The drawn core came out of Magic with one device a finger (164 fingers in seven
  transistors), and the transient rose to about 290 CPU s. layout/merge_fingers.py now
  writes the extraction back as seven multi-finger devices with every wiring
  capacitor kept, and signoff simulates that netlist (the `extracted` key of
  lna_core). The merged netlist passes signoff's pex check against the schematic.

With all three changes the transients on the extracted core took 87 to 154 CPU s at
tt, ss and ff with the first-landing detector (signoff sim, runs of 23 December 2026,
schematic detector and comparator). The longest is ss from start 15, whose search
runs 3.33 us. The 2 us reset lead-in and the 25 ps step are the plan's, and we kept
them.

Probe names in the extracted core
---------------------------------

The stress read-out saves the bank's switch nodes as xdut.xcore.xbank.n0. Magic's
netlist is flat and names the same net xbank_n0, so the first calibration run on the
extracted core stopped with "no such vector". rapidtune.calibration now looks at the
netlist it is given and renames the bank probes when the core is flat.
