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
gdstk script and every sign-off bench simulates its extracted layout.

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

The figures below come from the sign-off run of .ci/run (`make check`) on commit fae4030 in a
clean clone with an empty HOME (23 December 2026). lna_core is simulated as extracted from
its layout (Magic's capacitance, fingers merged into multi-finger devices), and bias_gen,
peak_detector and strongarm as schematics, with the wire loads of the routing between
blocks. Each row holds at the locked corners tt (1.8 V, 27 C), ss (1.7 V, -40 C, res and cap
high) and ff (1.9 V, 85 C, res and cap low); rows marked with a temperature sweep also at
-40, 27 and 85 C at each corner.

| Figure | Limit | Worst | Range over the points | Status |
|---|---|---|---|---|
| S21 at the calibrated code, starts 0 and 15 | at least 10 dB | 10.38 dB (ss) | 10.38 to 11.13 dB | met |
| NF, source at 290 K, temperature sweep | at most 3.5 dB | 2.16 dB (ss, 85 C) | 1.26 to 2.16 dB | met |
| S11, temperature sweep | at most -9 dB | -11.8 dB (ss, -40 C) | -18.7 to -11.8 dB | met |
| Rollett K, 0.1 to 5 GHz, every code | above 1 | 11.8 (ff, 85 C) | 11.8 to 15.3 | met |
| Calibration loss, starts 0 and 15 | at most 0.5 dB | 0.052 dB (ss) | 0 to 0.052 dB | met |
| Calibration loss, five mismatch seeds at tt, ss and ff | at most 0.5 dB | 0.116 dB (tt) | 0 to 0.116 dB | met |
| Search time from reset release | at most 4 us | 3.33 us (ss, start 15) | 0.93 to 3.33 us | met |
| Power after calibration, tt | at most 6 mW | 3.68 mW | 3.68 mW | met |
| Bias start-up, ramps of 1 us and 20 us | at most 1 us | 0.57 us (ss, -40 C) | 0 to 0.57 us | met |
| Drawn core's S21 (core bench, lna_core configuration), temperature sweep | at least 10 dB | 10.43 dB (ss, -40 C) | 10.43 to 11.18 dB | met |
| IIP3 at the best code, tt (stretch) | at least -12 dBm | -4.2 dBm | | met |
| Highest calibrated S21 (stretch) | at most 12 dB | 11.13 dB (ff) | | met |
| S22 (stretch) | at most -10 dB | -4.5 dB (ff, 27 C) | -6.3 to -4.5 dB | missed |

signoff/lna_core.toml ends SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matched,
area 36,565 um2, wiring capacitance 1,384 fF, and the planted bank fault is caught by LVS.
signoff/rapidtune.toml ends SIGNOFF OPEN: the rows of the real-number model, of the FSM's
own bench and flow, and the S21 spread goal are not built yet and stand in signoff/pending.
The power figure is the supply current of the transistors; the FSM runs in d_cosim and draws
nothing in the simulation. The whole CI run took 28 min of wall time and 129 CPU minutes on 8
cores, with another sweep sharing the machine. One calibration transient takes 100 to
195 CPU s (doc/failures_calibration.rst), above the 120 s budget.

Outside CI, on the same circuits: `make crossings` (doc/crossings.rst) gives a lowest S21 of
10.39 dB on the extracted core over the 32 crossings of transistor, res and cap corners,
temperature and supply, with a spread of 0.85 dB. `make carrier` (doc/carrier.rst) runs the
calibration from -30 to -20 dBm and misses at ss, -30 dBm from start 15 in three of five
mismatch seeds. The layout is in doc/plots/lna_core_layout.png and doc/layout.rst.

## Use

The main job is a calibration of the whole circuit through start-up, with the FSM running in
ngspice's d_cosim and lna_core as extracted from its layout:

    make cal START=0            # or START=15, CORNER=ss TEMP=-40 VDD=1.7

It prints the code at every step, the CPU time of the transient, the search time and S21 at
the final and the best code, and then writes a PNG of the detector node, the hold capacitors
and the code against time under build/cal/, named by its corner, temperature and supply. A
fresh clone needs nothing more: the Makefile builds its Python environment under build/venv,
the FSM for d_cosim and the drawn core on first use.

The tests and the sign-off:

    make check

`make check` runs the pytest suite, `make size` and `make extract`, and then `signoff run` on
every configuration in signoff/. The other targets are:

| Target | What it does |
|---|---|
| `make tables` | gm/ID and fT tables of nfet_01v8 and nfet_01v8_lvt |
| `make size` | the enhanced-PCSNIM sizing, and equations (1) and (3) against ngspice on their own reduced circuit |
| `make bench CORNER=ss TEMP=-40 VDD=1.7` | S-parameters, noise and Rollett K at one point, naming the code of each figure, with a Touchstone file of the best code under build/bench/ |
| `make layout` | draws lna_core (build/layout/lna_core.gds, doc/plots/lna_core_layout.png) |
| `make extract` | Magic's extraction of the drawn core, written back as multi-finger devices for simulation |
| `make blocks` | the detector and comparator benches at tt, ss and ff with five mismatch seeds (doc/blocks.rst) |
| `make crossings` | each block's shortest bench at ss and ff with all four res and cap pairings, -40 and 85 C, 1.7 and 1.9 V (doc/crossings.rst) |
| `make carrier` | the calibration at -30, -25 and -20 dBm at every corner, and five seeds at ss at -30 dBm (doc/carrier.rst) |

`JOBS=N` sets how many simulations the last three run at once, one thread each.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout (for the layout
plot), the sky130A PDK under PDK_ROOT, Python 3.11 (the Makefile installs numpy, scikit-rf,
matplotlib, pytest and gdstk from requirements.txt into build/venv), and `signoff`, the
sign-off command of this machine, which also runs Magic and netgen for DRC, LVS and
extraction. Only a last line of SIGNOFF PASS from `signoff` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Open items

Every figure not yet met, and every row, cell and fault of the specification not built yet,
is listed with its reason in signoff/pending, which `signoff run` prints. The design review
and the design failures met so far are in doc/.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the lumped inductors and the top level rapidtune_lna |
| layout/ | the gdstk script that draws lna_core, its plot, and the finger merge of the extraction |
| rtl/ | the tuning FSM and its d_cosim wrapper |
| benches/ | plain ngspice decks, one for each sign-off bench and block |
| rapidtune/ | sizing, tables, measurement and the calibration bench's command |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design failures, layout, the crossing, carrier and block runs, and plots (doc/plots/gmid_tables.png is written by `make tables`, doc/plots/lna_core_layout.png by `make layout`) |
