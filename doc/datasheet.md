# rapidtune-lna datasheet

rapidtune-lna is a receive LNA for 866 MHz UHF RFID readers on SKY130. An inductively
degenerated cascode with Ce across Cgs1, sized by enhanced PCSNIM, drives an Ld tank whose
4-bit MIM bank is set at start-up. A peak detector on the tank, two hold capacitors and a
StrongARM comparator let the tuning FSM hill-climb the bank code on the reader's own carrier
leakage, so the tank is centred at 866 MHz whatever the MIM and junction capacitances did.
lna_core (M1, M2, Ce, the bias mirror, the switch bank and the coupling capacitors) is drawn
and extracted; bias_gen, peak_detector and strongarm are schematics with estimated wire
loads, and the FSM is synthesisable SystemVerilog.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | in | RF input, 50 ohm through the off-chip Lg (44.4 nH, Q 40) and 0.2 pF of pad |
| rf_out | out | RF output into 50 ohm, 0.2 pF of pad |
| vdd, vss | supply | 1.7 to 1.9 V |
| d_code3 to d_code0 | in | bank code from tune_fsm, through kit buffers and series resistors to the switch gates |
| d_sample_a, d_sample_b | in | hold capacitor A or B tracks while high |
| d_det_reset | in | detector reset, asserted while the FSM is in reset and after done |
| d_compare | in | comparator clock, rising 25 ns after the hold |
| d_a_above_b | out | comparator decision, hold_a above hold_b, through a kit buffer |

tune_fsm (rtl/tune_fsm.sv) has the ports clk (20 MHz), rst_n (synchronised inside),
start_code[3:0], a_above_b, code[3:0], sample_a, sample_b, det_reset, compare, done and tuned.
While rst_n is low it holds start_code on the bank, det_reset asserted and both hold caps
tracking. tuned rises with done when the best held value beat the detector's reset level and the
final code has a lower neighbour on each side or is a bank end. The reset level sits under the
no-carrier level in the circuit, so tuned also reads high with no carrier (signoff/pending).

## Operating conditions

| Item | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Carrier at rf_in, for calibration | -35 to -15 dBm at 866 MHz (make carrier, doc/carrier.rst, with its listed misses), -25 and -35 dBm in CI |
| Clock | 20 MHz |
| Search | starts at reset release, done within 74 clock cycles (3.7 us) |
| Inductors | Ls 3.33 nH and Ld 11.7 nH with Q 8 in the IP's top level, Lg on the board |

## Characteristics

Every figure is taken after calibration unless it says otherwise. "Extracted core" means
lna_core as extracted from its layout, with bias_gen, peak_detector and strongarm as
schematics and their wire loads estimated; "model" means the real-number model with its
parameters fitted to block simulations at the same point; "routed block" means the FSM after
the OpenROAD flow. The table below and the power and calibration sections were not redone
for the redrawn core: they are of the first drawing, and the README's results table holds the
figures of the last CI run (commit 48a22f1). Unless a row names another run, the figure below
comes from the sign-off run of .ci/run on commit d15ec99 (23 December 2026, `make check` in a clean clone; repeated on
29bf981 and bba4f71 with the same figures), at tt (1.8 V,
27 C), ss (1.7 V, -40 C, res and cap high) and ff (1.9 V, 85 C, res and cap low), with the
sparam and startup rows also at -40, 27 and 85 C and the model at -40 and 85 C and 1.7 and
1.9 V at each corner.

| Parameter | Conditions | Min | tt | Max | Limit | Source |
|---|---|---|---|---|---|---|
| S21 at 866 MHz | calibrated code, starts 0 and 15 | 10.38 dB (ss) | 10.77 to 10.81 dB | 11.15 dB (ff) | at least 10 dB | extracted core |
| S21 spread | corners, supplies, temperatures, transistors and model | | | 0.77 dB | at most 2 dB | extracted core and model |
| NF at 866 MHz | source at 290 K, codes within 0.5 dB of the best | 1.26 dB | | 2.16 dB (ss, 85 C) | at most 3.5 dB | extracted core |
| S11 at 866 MHz | codes within 0.5 dB of the best | -18.7 dB | | -11.8 dB (ss, -40 C) | at most -9 dB | extracted core |
| S22 at 866 MHz | codes within 0.5 dB of the best | -6.3 dB | | -4.5 dB (ff, 27 C) | at most -10 dB (stretch, missed) | extracted core |
| Rollett K | 0.1 to 5 GHz, every code | 11.8 (ff, 85 C) | | 15.3 | above 1 | extracted core |
| IIP3 | best code, tt | | -4.2 dBm | | at least -12 dBm (stretch) | extracted core |
| Input P1dB | best code (5), tt, `make datasheet` run below | | -9.9 dBm | | | extracted core |
| Calibration loss | starts 0 and 15 | 0 | 0.078 to 0.117 dB | 0.117 dB (tt) | at most 0.5 dB | extracted core |
| Calibration loss, mismatch | five seeds at tt, ss and ff | 0 | | 0.289 dB (tt, seed 3) | at most 0.5 dB | extracted core |
| Search time | reset release to done, starts 0 and 15 | 0.93 us | 1.33 to 2.53 us | 3.33 us (ss, start 15) | at most 4 us | extracted core |
| Bias start-up | supply at 90% to core current within 2%, ramps of 1 and 20 us | 0 | | 0.57 us (ss, -40 C) | at most 1 us | schematic bias_gen |
| Calibrated S21, model | every start code | 10.41 dB (ss, -40 C, 1.7 V) | | 11.11 dB (ff, 85 C, 1.9 V) | at least 10 dB | model |
| Calibration loss, model | every start code | 0 | | 0.072 dB (ss, 85 C, 1.7 V) | at most 0.5 dB | model |
| Search time, model | every start code | 1.13 us | | 3.33 us | at most 4 us | model |
| Model against transistors | calibrated S21, starts 0 and 15 | 0.021 dB | 0.025 to 0.065 dB | 0.065 dB (tt) | at most 1 dB | model and extracted core |
| Drawn core's S21 | best code, lumped inductors, bias_gen, detector load, temperature sweep (lna_core configuration) | 10.43 dB (ss, -40 C) | | 11.18 dB | at least 10 dB | extracted core |

## Power

Supply power after calibration, from the calibration transient of the CI run, with a
-25 dBm carrier. The power row is judged at tt alone, where the specification gives it.

| Point | Power | Best code |
|---|---|---|
| tt, 1.8 V, 27 C | 3.68 to 3.69 mW (mismatch seeds 3.60 to 3.77 mW) | 5 |
| ss, 1.7 V, -40 C | 2.41 mW (seeds 2.35 to 2.48 mW) | 2 |
| ff, 1.9 V, 85 C | 5.79 to 5.80 mW (seeds 5.66 to 5.89 mW) | 8 |

At ff with a -20 dBm carrier, `make carrier` (doc/carrier.rst) gave 6.09 to 6.10 mW. The
figure is the supply current of the transistors; the FSM runs in d_cosim and draws nothing in
the simulation.

## Calibration

At reset release the FSM acquires the start code once and discards the value, measures
it, climbs up (down from 15) one code per four-cycle step, ends a direction after two codes
that fail to beat the held best, searches the other side of the start, and restores the best
code in a status step that compares the best value with the detector's reset level. The
worst case is 74 cycles (3.7 us). The plot shows both starts on the whole circuit at tt.

![Calibration from start codes 0 and 15](plots/datasheet_calibration.png)

In the CI run the search ended at code 3 from start 0 and at code 6 from start 15 at tt
(best code 5, losses 0.117 and 0.078 dB), at codes 1 and 2 at ss (best 2, losses 0.052 and
0 dB) and at code 8 from both starts at ff. The model, from the same point's block
simulations, ended at code 5 from both starts at tt.

## Curves

The curves and the P1dB figure come from `make datasheet JOBS=4` (rapidtune/datasheet.py,
doc/datasheet_curves.rst) on commit d15ec99, on the extracted core of the first drawing. They
were not rerun on the redrawn core, whose tables above come from the CI run named there.

![S21 at every bank code](plots/datasheet_s21_codes.png)

![NF, S11 and S22 at each corner's best code](plots/datasheet_nf_match.png)

![Gain against carrier power](plots/datasheet_compression.png)

![Layout of lna_core](plots/lna_core_layout.png)

The drawn core measures 202.3 um by 113.2 um (22,895 um2, doc/layout.rst, drawing of commit 6d8f0a8). The FSM's routed
block measures 77.2 um by 77.2 um with 242 cells (doc/flow.rst).

## Logic

| Figure | Result | Source |
|---|---|---|
| FSM bench, 2112 cases (every start against best codes 2 to 13, Q 3 and 3.5, offsets of 0 and +-2 mV, a flat top, a non-monotonic bank, resets in a search) | 0 failures | model |
| Unknown outputs after reset, every input X before it | 0 of 1248 samples | RTL in Icarus |
| Setup slack, slow and fast corners, 5% derate, 20 MHz | 12.23 ns | routed block |
| Hold slack, same | 0.10 ns | routed block |
| Routing and antenna violations | 0 | routed block |

## What was not run

- Noise of the clocked comparator is an estimate from .noise of its followers and
  preamplifier, as ngspice has no periodic noise analysis and its devices are silent in
  transient.
- The calibration curve and P1dB were run at tt alone, and the carrier range from -30 to
  -20 dBm only outside CI (`make carrier`).
- The mixed res and cap pairings are no signoff corner; `make crossings` runs them outside CI
  (worst S21 10.39 dB, doc/crossings.rst).
- bias_gen, peak_detector and strongarm are not drawn; their wire loads are estimates.
- The flow's `make lvs` fails as installed and was not used; no gate-level simulation of the
  routed FSM was run.
- Open budget items (comparator mismatch offset, detector repeatability and slope at the
  least tank swing, the calibration at ss, -30 dBm from start 15 in two mismatch seeds, tank
  swing at -20 dBm, bank step range, transient CPU time) are listed with their best figures
  in signoff/pending.
