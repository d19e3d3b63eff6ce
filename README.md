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

The figures below come from the sign-off run of .ci/run (`make check`) on commit d15ec99 in a
clean clone with an empty HOME (23 December 2026). The run was repeated on commit 29bf981,
whose only code change keeps iverilog's temporary files in the model's run folder, and on
commit bba4f71, which makes one deck runner serve the model and the datasheet, and both gave
the same figures in every row (bba4f71: 21 min of wall time, 118 CPU minutes). lna_core is simulated as extracted from
its layout (Magic's capacitance, fingers merged into multi-finger devices), and bias_gen,
peak_detector and strongarm as schematics, with the wire loads of the routing between
blocks; signoff's table calls these rows "met on the schematic" because three of the four
cells are schematics. Each row holds at the locked corners tt (1.8 V, 27 C), ss (1.7 V,
-40 C, res and cap high) and ff (1.9 V, 85 C, res and cap low); rows marked with a
temperature sweep also at -40, 27 and 85 C at each corner, and the model's rows at -40 and
85 C and 1.7 and 1.9 V at each corner.

| Figure | Source | Limit | Worst | Range over the points | Status |
|---|---|---|---|---|---|
| S21 at the calibrated code, starts 0 and 15 | extracted core | at least 10 dB | 10.38 dB (ss) | 10.38 to 11.15 dB | met |
| NF, source at 290 K, temperature sweep | extracted core | at most 3.5 dB | 2.16 dB (ss, 85 C) | 1.26 to 2.16 dB | met |
| S11, temperature sweep | extracted core | at most -9 dB | -11.8 dB (ss, -40 C) | -18.7 to -11.8 dB | met |
| Rollett K, 0.1 to 5 GHz, every code | extracted core | above 1 | 11.8 (ff, 85 C) | 11.8 to 15.3 | met |
| Calibration loss, starts 0 and 15 | extracted core | at most 0.5 dB | 0.117 dB (tt) | 0 to 0.117 dB | met |
| Calibration loss, five mismatch seeds at tt, ss and ff | extracted core | at most 0.5 dB | 0.289 dB (tt, seed 3) | 0 to 0.289 dB | met |
| Search time from reset release | extracted core | at most 4 us | 3.33 us (ss, start 15) | 0.93 to 3.33 us | met |
| Power after calibration, tt | extracted core | at most 6 mW | 3.69 mW | 3.68 to 3.69 mW | met |
| Bias start-up, ramps of 1 us and 20 us | extracted core | at most 1 us | 0.57 us (ss, -40 C) | 0 to 0.57 us | met |
| Calibrated S21 in the model, every start code | model | at least 10 dB | 10.41 dB (ss, -40 C, 1.7 V) | 10.41 to 11.11 dB | met |
| Calibration loss in the model, every start code | model | at most 0.5 dB | 0.072 dB (ss, 85 C, 1.7 V) | 0 to 0.072 dB | met |
| Search time in the model, every start code | model | at most 4 us | 3.33 us (ss, -40 C, 1.7 V) | 1.13 to 3.33 us | met |
| Calibrated S21, model against transistors, starts 0 and 15 | model and extracted core | at most 1 dB | 0.065 dB (tt) | 0.021 to 0.065 dB | met |
| Calibrated S21 spread over corners, supplies and temperatures | model and extracted core | at most 2 dB | 0.77 dB | 10.38 to 11.15 dB | met |
| FSM bench failures (2112 cases) | model | 0 | 0 | | met |
| Unknown outputs after reset, Icarus | RTL | 0 | 0 | | met |
| Setup slack, slow and fast corners, 5% derate | routed block | at least 0 | 12.23 ns | | met |
| Hold slack, slow and fast corners, 5% derate | routed block | at least 0 | 0.10 ns | | met |
| Routing and antenna violations | routed block | 0 | 0 | | met |
| Drawn core's S21 (core bench, lna_core configuration), temperature sweep | extracted core | at least 10 dB | 10.43 dB (ss, -40 C) | 10.43 to 11.18 dB | met |
| IIP3 at the best code, tt (stretch) | extracted core | at least -12 dBm | -4.2 dBm | | met |
| Highest calibrated S21 (stretch) | extracted core | at most 12 dB | 11.15 dB (ff) | | met |
| Highest calibrated S21 in the model (stretch) | model | at most 12 dB | 11.11 dB (ff, 85 C, 1.9 V) | | met |
| S22 (stretch) | extracted core | at most -10 dB | -4.5 dB (ff, 27 C) | -6.3 to -4.5 dB | missed |

Both configurations end SIGNOFF PASS. signoff/lna_core.toml: DRC clean in KLayout and Magic,
LVS matched, area 36,565 um2, and the planted bank fault is caught by LVS.
signoff/rapidtune.toml: every row above, and its three planted faults are caught (the bias
mirror with 7 of its 17 fingers by the model's S21, the start-up device removed by the
start-up row, and a climb that ends on its first failure by the FSM bench). The power figure
is the supply current of the transistors; the FSM runs in d_cosim and draws nothing in the
simulation. The whole CI run on d15ec99 took 19 min of wall time and 111 CPU minutes on 8
cores; on 29bf981 it took 25 min and 138 CPU minutes while `make check-model` shared the
machine for its first 8 minutes. One calibration transient takes 99 to 186 CPU s on the
quiet run (119 to 237 CPU s on the shared one), above the 120 s budget (signoff/pending).

Outside CI, on the same circuits: `make crossings` (doc/crossings.rst) gives a lowest S21 of
10.39 dB on the extracted core over the 32 crossings of transistor, res and cap corners,
temperature and supply, with a spread of 0.85 dB. `make carrier` (doc/carrier.rst) runs the
calibration from -30 to -20 dBm, and misses at ss, -30 dBm from start 15 in mismatch seeds 3
and 5 (seeds 1, 3 and 5 rerun on the present comparator; the rest of the table is of the
comparator before its common-mode mend). `make blocks` (doc/blocks.rst) runs the detector and comparator benches over
the corners and five seeds. The datasheet's curves and figures are in doc/datasheet.md, and the
layout in doc/plots/lna_core_layout.png and doc/layout.rst.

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
and best figure. No locked row is among them. They are:

- the mixed res and cap pairings, which signoff's corners cannot express (`tool:` rows; run
  by `make crossings`, worst S21 10.39 dB on the extracted core);
- two listed test misses of the FSM: a one-signed 2 mV decision error toward each new sample
  (worst loss 0.87 dB), and a loaded Q of 1.5 with a fixed 2 mV error from far starts
  (worst loss 0.85 dB);
- the S22 stretch row;
- architecture budgets shown out of reach of this design after three recorded attempts: the
  calibration transient's CPU time, the bank's step range and the tank swing at -20 dBm;
- architecture budgets still missed: the comparator's mismatch offset, the detector's
  repeatability and its slope at the least tank swing, and the calibration at ss, -30 dBm
  from start 15 in two of five mismatch seeds (`make carrier`).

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
