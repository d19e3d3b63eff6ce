# rapidtune-lna

rapidtune-lna is an 866 MHz UHF RFID receive LNA for SKY130. It is an inductively
degenerated cascode with a capacitor Ce across Cgs1, sized by enhanced power-constrained
simultaneous noise and impedance matching (PCSNIM). Its output tank is centred at start-up by
a 4-bit MIM bank: a peak detector, two hold capacitors and a StrongARM comparator let a small
FSM hill-climb the bank code on the reader's own carrier leakage, so the tank lands on
866 MHz whatever the MIM and junction capacitances did.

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

RESULTS_TABLE

## Use

The main job is a calibration of the whole circuit through start-up, with the FSM running in
ngspice's d_cosim:

    make cal START=0            # or START=15, CORNER=ss TEMP=-40 VDD=1.7

It prints the code at every step, the search time and S21 at the final and the best code, and
writes a PNG of the hold capacitors and the code against time under build/cal/.

The tests and the sign-off:

    make check

`make check` runs the pytest suite and then `signoff run` on every configuration in signoff/.
The other targets are `make tables` (gm/ID and fT tables of nfet_01v8 and nfet_01v8_lvt),
`make size` (the enhanced-PCSNIM sizing, predicted against ngspice), and
`make bench CORNER=ss TEMP=-40 VDD=1.7` (S-parameters, noise and Rollett K at one point,
with a Touchstone file of the best code under build/bench/).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, the sky130A PDK under
PDK_ROOT, Python 3.11 with numpy, scikit-rf, matplotlib and pytest, and `signoff`, the
sign-off command of this machine. Only a last line of SIGNOFF PASS from `signoff` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Open items

Every figure not yet met, and every row, cell and fault of the specification not built yet,
is listed with its reason in signoff/pending, which `signoff run` prints. The design review
and the design failures met so far are in doc/.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the lumped inductors and the top level rapidtune_lna |
| rtl/ | the tuning FSM and its d_cosim wrapper |
| benches/ | plain ngspice decks, one for each sign-off bench and block |
| rapidtune/ | sizing, tables, measurement and the calibration bench's command |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design failures and plots |
