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

First hold after the long reset
-------------------------------

Before the prime step, the FSM held the start code in the first acquisition after
the long reset, with both caps on the detector, and every later code in an
acquisition that followed one cycle of reset, with one cap. With no carrier (-100
dBm, tt, start 15) the start code held 804.0 mV and the next codes 802.1 to 802.3 mV,
so the start read about 1.8 mV high. At -35 dBm, where a code moves the held level
by about 0.5 mV, the search kept its start code from both ends with done asserted
(tt, loss 0.89 dB from start 0 and 2.99 dB from start 15). These runs used the
detector and comparator of commit 5874a3f.

- A prime step now acquires the start code once and discards the value, so that the
  measure also follows one cycle of reset. The start code then held 801.1 mV, 1 mV
  under the later holds of the same level, because both caps still loaded the
  detector in the measure.
- The measure now tracks on A alone, and B keeps the prime step's value until it
  tracks the first new code. At -35 dBm the loss became 0.02 dB from start 0 and
  0 dB from start 15 at tt, and 0 dB from start 15 at ss (search 3.68 us).

The prime step costs four cycles, so the worst search is 74 cycles (3.7 us). The FSM
bench has a group in which the first hold after a long reset reads 1.5 mV high, and
the FSM without the prime step fails 8 of its 144 cases (loss up to 2.69 dB).

Status with no carrier
----------------------

tuned compares the best held value with the detector's reset level, which the
status step samples on the free cap. The model's bench puts the reset level 4 mV
above the no-carrier level. In the circuit it sits far below it, because reset pulls
det to the floor diode (578 mV at tt against 802 mV held with no carrier). With no
carrier (-100 dBm, tt, start 15) the search ended at code 14 with tuned high. The
fix belongs in peak_detector: a reset level, or a separate reference sampled in the
status step, at the no-carrier level plus a margin above the worst comparator offset.
The replica's source (shift) already sits at the follower's no-carrier level and is a
natural base for it. Until then, tuned tells only that the final code is bracketed
or at a bank end.

Detector follower's gate-bulk at -15 dBm
----------------------------------------

The stress read-out of ``make carrier`` holds every oxide pair under 1.98 V at -35
to -20 dBm, but at -15 dBm the detector follower's gate reaches 2.19 to 2.24 V
above its bulk at tt, ss and ff and up to 2.30 V in the mismatch seeds (both starts,
1 us after done). Its gate sits about
1.6 V above ground, at the bias that keeps the follower on, and xcouple puts the
whole tank swing on top of it, while the bulk is the substrate. Gate-source stays at
1.58 to 1.73 V, because the source follows the peak. The worst figure at -20 dBm is
1.92 V (ff).

The fix belongs in peak_detector, which this work did not change. The follower can
sit in its own p-well over deep n-well with the well tied to its source, which makes
gate-bulk equal to gate-source, or its gate can see a fraction of the tank through a
capacitive divider, at the cost of the slope that the -35 dBm carrier needs.
