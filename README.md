# rapidtune-lna

rapidtune-lna is an 866 MHz UHF RFID receive LNA for SKY130. It is an inductively
degenerated cascode with a capacitor Ce across Cgs1, sized by enhanced power-constrained
simultaneous noise and impedance matching (PCSNIM). Its output tank is centred at start-up by
a 4-bit MIM bank: a peak detector, two hold capacitors and a StrongARM comparator let a small
FSM hill-climb the bank code on the reader's own carrier leakage, so the tank lands on
866 MHz whatever the MIM and junction capacitances did. The detector's follower is
AC-coupled from the tank and biased from a replica, so no device keeps its gate on the
tank, and each hold capacitor drives its own follower ahead of the comparator's PMOS
preamplifier, so the comparator draws no charge from the held values. lna_core is drawn by a
gdstk script as an RF layout and signed off on signoff's RC extraction of that drawing; the
whole circuit simulates a reduced netlist of it, Magic's capacitance with the extracted feed and
return resistances lumped in front of the merged devices. A real-number
SystemVerilog model of the gain against code and frequency, of the detector with its holds
and of the comparator runs the FSM unchanged from every start code, with its parameters
fitted to block simulations at the same corner. The FSM has its own self-checking bench
around that model, a reset test in Icarus, and a routed block from the kit's OpenROAD flow.
The datasheet is doc/datasheet.md.

```
 50 ohm -- Lg (off chip) --+ rf_in                              vdd
                           |                                     |
                  +--------+------------ lna_core --------------+ Ld
                  | Cin -> M1 (Ce across Cgs1) -> M2 ---------- tank --+--> peak_detector
                  | M3 mirror <- ibias          Rd, cap_bank[3:0] |    |   hold_a, hold_b
                  | vcas -> M2 gate (Cb)        C1/C2 tap ---------+--> rf_out (50 ohm)
                  +--------+-------------------------------------+         |
                       src | Ls to vss                                  strongarm
 bias_gen (constant gm, start-up) -> ibias, vcas, ibias_det               | a_above_b
 tune_fsm (SystemVerilog, 20 MHz) -> code[3:0], sample_a, sample_b, det_reset, compare, done
```

## Results

The figures below come from the sign-off run of .ci/run (`make check`) on commit 48a22f1 in a
clean clone with an empty HOME (23 December 2026, 30.9 min of wall time and 179 CPU minutes
on 8 cores). That run ended
SIGNOFF OPEN for signoff/lna_core.toml and SIGNOFF FAIL for signoff/rapidtune.toml, on
cal_mismatch, cal_loss_35 and cal_s21_35. Those three rows were added to signoff/pending after
the run, with their figures and reasons, and no CI run has been made since. "RC extraction"
is signoff's own RC extraction of the drawn core (signoff/lna_core.toml); "reduced netlist"
is the reduced netlist of the same drawing that signoff/rapidtune.toml simulates, with
bias_gen, peak_detector and strongarm as schematics and their wire loads estimated. Each row
holds at the locked corners tt (1.8 V, 27 C), ss (1.7 V, -40 C, res and cap high) and ff
(1.9 V, 85 C, res and cap low); temperature sweeps also at -40, 27 and 85 C, and the model's
rows at -40 and 85 C and 1.7 and 1.9 V.

| Figure | Source | Limit | Worst | Range over the points | Status |
|---|---|---|---|---|---|
| S21 at the calibrated code, starts 0 and 15, -25 dBm | reduced netlist | at least 10 | 10.03 dB (ss) | 10.03 to 10.67 dB | met |
| S21 at the calibrated code, starts 0 and 15, -35 dBm (project row) | reduced netlist | at least 10 | 4.4084 dB (ss) | 4.4084 to 10.67 dB | missed (listed) |
| NF, source at 290 K, temperature sweep | reduced netlist | at most 3.5 | 2.31325 dB (ss temp=85) | 1.4066 to 2.3133 dB | met |
| S11, temperature sweep | reduced netlist | at most -9 | -14.7812 dB (ss temp=-40) | -18.94 to -14.781 dB | met |
| Rollett K, 0.1 to 5 GHz, every code | reduced netlist | at least 1 | 11.8301 (ff temp=85) | 11.83 to 20.119 | met |
| Edwards-Sinsky mu, 0.1 to 5 GHz, every code (project row) | reduced netlist | at least 1 | 1.00149 (ff temp=-40) | 1.0015 to 1.0023 | met |
| Calibration loss, starts 0 and 15, -25 dBm | reduced netlist | at most 0.5 | 0.0569 dB (ss) | 0 to 0.0569 dB | met |
| Calibration loss, starts 0 and 15, -35 dBm (project row) | reduced netlist | at most 0.5 | 5.6785 dB (ss) | 0 to 5.6785 dB | missed (listed) |
| Calibration loss, five mismatch seeds at tt, ss and ff | reduced netlist | at most 0.5 | 1.6328 dB (ff sample 3) | 0 to 1.6328 dB | missed (listed) |
| tuned with done, starts 0 and 15 (project row) | reduced netlist | at least 1 | 1 | 1 to 1 | met |
| Search time from reset release | reduced netlist | at most 4 | 3.6754 us (ss) | 1.0754 to 3.6754 us | met |
| Power after calibration, tt | reduced netlist | at most 6 | 3.8014 mW (tt) | 3.7909 to 3.8014 mW | met |
| Bias start-up, ramps of 1 us and 20 us | reduced netlist | at most 1 | 0.56681 us (ss temp=-40) | 0 to 0.56681 us | met |
| Calibrated S21 in the model, every start code | model | at least 10 | 10.0123 dB (ss temp=-40 vdd=1.7) | 10.012 to 10.574 dB | met |
| Calibration loss in the model, every start code | model | at most 0.5 | 0.0703 dB (ff temp=85 vdd=1.7) | 0 to 0.0703 dB | met |
| Search time in the model, every start code | model | at most 4 | 3.675 us (ss temp=-40 vdd=1.7) | 1.275 to 3.675 us | met |
| Calibrated S21, model against transistors, starts 0 and 15 | model and reduced netlist | at most 1 | 0.1116 dB (ff) | 0.0177 to 0.1116 dB | met |
| Calibrated S21 spread over corners, supplies and temperatures | model and reduced netlist | at most 2 | 0.6574 |  | met |
| FSM bench failures | model | at most 0 | 0 |  | met |
| Unknown outputs after reset, Icarus | RTL | at most 0 | 0 |  | met |
| Setup slack, slow and fast corners, 5% derate | routed block | at least 0 | 12.1364 ns |  | met |
| Hold slack, slow and fast corners, 5% derate | routed block | at least 0 | 0.1071 ns |  | met |
| Routing and antenna violations | routed block | at most 0 | 0 |  | met |
| Drawn core's S21, temperature sweep | RC extraction | at least 10 | 10.2287 dB (ss temp=-40) | 10.229 to 10.79 dB | met |
| Drawn core's S21 against its budget (project row) | RC extraction | at least 10.3 | 10.2287 dB (ss temp=-40) | 10.229 to 10.79 dB | missed (listed) |
| Drawn core's NF, temperature sweep (project row) | RC extraction | at most 2.5 | 2.28377 dB (ss temp=85) | 1.3777 to 2.2838 dB | met |
| S21, reduced netlist against RC extraction (project row) | reduced and RC | at most 0.1 | 0.1418 dB (ss) | 0.1202 to 0.1418 dB | missed (listed) |
| NF, reduced netlist against RC extraction (project row) | reduced and RC | at most 0.1 | 0.0266 dB (ff) | 0.0211 to 0.0266 dB | met |
| abs(S11 reduced - S11 RC) (project row) | reduced and RC | at most 0.02 | 0.00391 (ff) | 0.00105 to 0.00391 | met |

The stretch rows (IIP3, highest calibrated S21, S22) are printed by the same run as notes:
IIP3 -4.8 dBm at tt, highest calibrated S21 10.67 dB, and S22 missed at -4.5 dB. In
signoff/lna_core.toml DRC is clean in KLayout and Magic, LVS matches, the area is 22,895 um2,
and both planted layout faults are caught (the bank unit by LVS, the end-fed gate strap by
core_s21 on the RC extraction). signoff/rapidtune.toml's three planted faults are caught.
The power figure is the supply current of the transistors; the FSM runs in d_cosim and draws
nothing in the simulation.

Outside CI: `make carrier` (doc/carrier.rst) and `make blocks` (doc/blocks.rst) were run
with the detector's lvt-diode gate shift, which was taken back after the CI run of commit
c5de9fe (signoff/pending, budget:detector_headroom). `make crossings` (doc/crossings.rst) and
`make datasheet` are of the first drawing and were not rerun. `make mim-check` and the feeds
and returns of the drawn core are in doc/layout.rst. The layout is in
doc/plots/lna_core_layout.png.

## Use

The main job is a calibration of the whole circuit through start-up, with the FSM running in
ngspice's d_cosim and lna_core as extracted from its layout:

    make cal START=0            # or START=15, CORNER=ss TEMP=-40 VDD=1.7

It prints the code at every step, the CPU time of the transient, the search time and S21 at
the final and the best code, then the model's calibration from the same point's block
simulations beside it (model_error_db), and writes a PNG of the detector node, the hold
capacitors and the code against time under build/cal/, named by its corner, temperature and
supply. A fresh clone needs nothing more: the Makefile builds its Python environment under
build/venv, the FSM for d_cosim and the drawn core on first use.

The tests and the sign-off:

    make check

`make check` runs the pytest suite, `make size` and `make extract`, and then `signoff run` on
every configuration in signoff/. The other targets are:

| Target | What it does |
|---|---|
| `make tables` | gm/ID and fT tables of nfet_01v8 and nfet_01v8_lvt |
| `make size` | the enhanced-PCSNIM sizing, and equations (1) and (3) against ngspice on their own reduced circuit |
| `make bench CORNER=ss TEMP=-40 VDD=1.7` | S-parameters, noise and Rollett K at one point, naming the code of each figure, with a Touchstone file of the best code under build/bench/ |
| `make model CORNER=ss TEMP=-40 VDD=1.7` | the model's block simulations, its parameter fit and the model from every start code at one point (build/model) |
| `make check-model CORNER=ss TEMP=-40 VDD=1.7` | the whole circuit from starts 0 and 15 and the model from the same point, side by side, start by start and code by code |
| `make model-run PARAMS=FILE` | the model alone on a parameter file (tests/cases/model_params_tt.txt by default) |
| `make fsm` | the FSM's self-checking bench and reset test (build/fsm) |
| `make flow` | the OpenROAD flow of the FSM, timed at the slow and fast corners (build/flow, doc/flow.rst) |
| `make layout` | draws lna_core (build/layout/lna_core.gds, doc/plots/lna_core_layout.png) |
| `make extract` | Magic's RC and capacitance extractions of the drawn core, and the reduced netlist that the whole circuit simulates (layout/reduce.py) |
| `make mim-check` | the sparam bench at tt, ss and ff on the reduced netlist less Magic's MIM overlap (doc/layout.rst) |
| `make blocks` | the detector and comparator benches at tt, ss and ff with five mismatch seeds (doc/blocks.rst) |
| `make crossings` | each block's shortest bench at ss and ff with all four res and cap pairings, -40 and 85 C, 1.7 and 1.9 V (doc/crossings.rst) |
| `make carrier` | the calibration from -35 to -15 dBm at every corner, five seeds at ss and ff at -35 and -15 dBm, and the devices' stress 1 us after done (doc/carrier.rst) |
| `make datasheet` | the datasheet's curves (doc/plots/datasheet_*.png, doc/datasheet_curves.rst) |

`JOBS=N` sets how many simulations `make blocks`, `crossings`, `carrier` and `datasheet` run
at once, one thread each.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout (for the layout
plot), the sky130A PDK under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD
and Yosys (for the FSM's flow), Python 3.11 (the Makefile installs numpy, scipy, scikit-rf,
matplotlib, pytest and gdstk from requirements.txt into build/venv), and `signoff`, the
sign-off command of this machine, which also runs Magic and netgen for DRC, LVS and
extraction. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Open items

signoff/pending, which `signoff run` prints, lists every figure not yet met with its reason
and best figure. One locked row, cal_mismatch, is among them. They are:

- the mixed res and cap pairings, which signoff's corners cannot express (`tool:` rows; run
  by `make crossings`, worst S21 10.39 dB on the extracted core);
- two listed test misses of the FSM: a one-signed 2 mV decision error toward each new sample
  (worst loss 0.87 dB), and a loaded Q of 1.5 with a fixed 2 mV error from far starts
  (worst loss 0.85 dB);
- the S22 stretch row;
- architecture budgets shown out of reach of this design after three recorded attempts: the
  calibration transient's CPU time, the bank's step range and the tank swing at -20 dBm;
- architecture budgets still missed: the comparator's mismatch offset and settling, the
  detector's repeatability, slope, -35 dBm resolution and headroom, the follower's gate-bulk
  at -15 dBm, the status's no-carrier reference, and the -35 dBm mismatch seeds (`make
  carrier`);
- the drawn core's 10.3 dB budget at ss, -40 C, the reduced netlist's S21 agreement with the
  RC extraction, Magic's MIM overlap (`tool:`) and the tank's centre on the corrected netlist;
- three rows of the last CI run: the ff mismatch seed 3 at -25 dBm (cal_mismatch, a locked
  row that the first landing met) and ss, -35 dBm from start 15 (cal_loss_35, cal_s21_35).

The design review and the design failures met so far are in doc/.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the lumped inductors and the top level rapidtune_lna |
| layout/ | the gdstk script that draws lna_core, its plot, the extraction configurations, and the finger merge and reduction of the extraction |
| rtl/ | the tuning FSM and its d_cosim wrapper |
| model/ | the real-number model (one module a block), its harness, the FSM's self-checking bench and reset test |
| flow/ | the OpenROAD flow's configuration, constraints and timing scripts for the FSM |
| benches/ | plain ngspice decks, one for each sign-off bench and block, and the model's block decks |
| rapidtune/ | sizing, tables, measurement, the model's fit and runner, and the command benches |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, the model, the flow, layout, the crossing, carrier and block runs, and plots (doc/plots/gmid_tables.png is written by `make tables`, doc/plots/lna_core_layout.png by `make layout`, doc/plots/datasheet_*.png by `make datasheet`) |
