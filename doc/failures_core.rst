Core and bank design failures
=============================

These are the versions of lna_core and cap_bank that did not work, with the run
that showed each one. Unless noted, the run is benches/lna_core_ac.sp at tt,
1.8 V, 27 C.

Input match far below equation (1)
----------------------------------

The first core used M1 as nfet_01v8_lvt W=600 L=0.15, Ce of 150 fF, Ls of
1.1 nH and Lg of 33 nH. Equation (1) gave about 50 ohm, but S11 at 866 MHz was
-7.2 dB. A sweep of Lg and Ls put the resistance seen through Lg at 16 to 30 ohm.
The gate node carries Cgd1 (with the cascode node swinging against it), Cgb1 and,
behind Cin, the 0.2 pF pad. These shunt capacitances transform the series
resistance of equation (1) down by about three. We now size Ls for 55 ohm seen
through Lg, and size.py models the shunts. Equation (1) alone gives about 150 ohm
for the final core, which has plenty of series feedback.

Gain model off by 1 dB
----------------------

The first network model in size.py applied the Miller factor (1 + gm1/gm2) to
the whole gate voltage. Against ngspice on the same netlist it read the real
part at rf_in 19% low and S21 1.1 dB high. The cascode node follows vgs, which
is a small part of the gate voltage under strong degeneration. Taking the Miller
voltage from vgs brought the model to within 1 ohm of Zin and 0.1 dB of S21.

Too little gain with L = 0.25 and W = 800
-----------------------------------------

With M1 at W=800 L=0.25 and Ce of 200 fF, S21 stayed between 7 and 8.7 dB over
the Lg and Ls sweep (explore deck at tt). gm1/Ct was about 2.6e10 rad/s and the
gain follows it roughly squared. Halving the width fixed it.

Core current sensitive to vcas
------------------------------

With M1 and M3 at L = 0.18 (gm/gds near 24) the core current moved by 7% for
0.1 V of vcas (op sweep of the bench at ss, tt and ff). That alone would spend
0.6 dB of the spread for bias_gen's +-0.1 V. size.py now rejects a size whose
current moves more than 5% over that tolerance, which picks L = 0.25. The final
core moves 3% for 0.1 V.

Core current below 1.5 mA
-------------------------

M3 is W1/10, but the core draws 1.37 mA from 150 uA at tt (1.30 mA at ss,
1.43 mA at ff). The series resistance of the lumped Ls lifts M1's source by
about 3 mV, which in weak inversion costs about 5%, and M1's drain sits near
80 mV below M3's diode voltage. size.py models both effects and sizes at the
real current. In the top level bias_gen now sources 170 uA into ibias, which
brings the core to 1.54 mA at tt (startup bench, design_ma) and S21 up by about
0.4 dB at every corner (sparam bench, schematic).

We also tried to size at the 170 uA reference. size.py then chose M1 at
W = 350 um with Ce of 169 fF, and predicted 11.2 dB at tt with ideal bias, but
the whole circuit gave 10.7 dB at tt and 10.07 dB at ss, -40 C (sparam bench,
schematic), 0.45 dB below the 300 um core on the same bias. We kept the 300 um
core sized at 150 uA. The gap between size.py's check bench and the top level
(ideal against real bias and vcas, wire loads, the detector's load) is not
modelled yet.

NF from a resistor held at 290 K
--------------------------------

A source resistor with dtemp={16.85-temper} gave zero output noise in
.noise, because temper is not evaluated there. The bench now makes both
terminations noiseless (noisy=0) and takes NF from inoise against 4kT0Rs with
T0 = 290 K. That is exact at every temperature and needs no temperature in the
deck.

Control-block traps in ngspice 45
---------------------------------

Three versions of the bench's control block failed at tt:

- Vectors made after op were lost once sp made a new plot, so the code loop
  stopped after one pass. Loop state now lives in the const plot.
- $&{expression} is not expanded. Every printed figure is computed with let first.
- setplot noise1 failed once a second sp analysis was added, because plot
  numbers count across analysis types. The bench uses setplot previous.

Tuning steps and range
----------------------

The bank cannot hold both budgets. A range of +-12% about 866 MHz needs a
capacitance ratio of 1.62 between codes 15 and 0. A binary bank's step then
shrinks by the same ratio, so 1.3% at the top forces 2.1% at the bottom with no
margin. With a 10 nH Ld and a 110 fF unit the steps were 1.21% to 1.99% and the
best code was 6. The final bank (12 nH, 96 fF unit, Cfix of 1.01 pF) gives steps
of 1.26% to 2.10% at tt, 1.30% to 2.15% at ss and 1.24% to 2.04% at ff, and a
range of +14.5% and -10.9% at tt. We kept 866 MHz at code 7 at tt (codes 4 and
11 at ss and ff) ahead of the low end of the range.

Bank Q at code 0
----------------

At ff, 85 C the bank's Q at code 0 was 24.3, below 25. No switch is on at code 0.
The loss is the pull-ups and junctions behind the off capacitance of about
130 fF. The bench now reports code 0 apart (q_bank_off) and takes q_bank_min over
codes 1 to 15, where the on switches set it (34 at ff).

Tank swing at -20 dBm
---------------------

The linear tank swing at the best code reaches 0.57 V peak at -20 dBm at tt and
0.59 V at ss, above the 0.4 V budget. At -25 dBm it is 0.30 to 0.33 V, well above
120 mV. The load takes only about 17% of the tank loss conductance (Ld at Q 8
takes 42% and Rd 36% at a loaded Q near 3.2). So for 11 dB of S21 the tank
swings about 1.7 times what a conjugate tap would need. M2 stays saturated at that trough
(0.6 V of drain-source at ss, 1.7 V, -40 C). The same split leaves S22 near
-3.7 dB. This is not fixed. Only a larger load share can lower both figures, and
that means a lower loaded Q or a smaller Rd share.

The re-centred core (C2 6 pF, a load of 1.22 mS, Rd 28% of the loss, see S21 under
10 dB at a passive crossing) swings 0.40 to 0.53 V over the 32 crossing points
(lna_core_ac, schematic), and S22 is -4.5 to -6.3 dB at the nine sparam points of
the extracted core.

Third attempt
~~~~~~~~~~~~~

We first worked out how far the tank can go. For a lossless tap the power into
50 ohm is V_t^2 G_load / 2, which ties the swing to the gain::

    V_t^2 = 2 P_av |S21|^2 / G_load

At -20 dBm, 0.4 V with 10.3 dB of gain needs G_load of at least 1.34 mS at a
single point. The analysis runs as follows:

- The swing row is read at the highest-gain point of lna_core_ac, whose ideal
  150 uA source gives 1.6 to 1.8 dB more gain than the lowest calibrated S21 of the
  top level with bias_gen (12.24 dB against 10.63 dB on the re-centred core). G_load
  must then be at least 2.0 mS at the cap-low crossing, against 1.17 mS today.
- The tap must add the same 1.77 pF to the tank, or 866 MHz leaves codes 2 to 13.
  The tap's shunt capacitance and conductance are tied, so 2.3 mS needs C2 near
  3.5 pF with C1 of 2.45 to 2.55 pF. C2's susceptance is then close to the 50 ohm's
  conductance, and G_load moves by about 7% each way between the cap corners.
- A loaded Q of at least 3 with 12 nH allows 5.1 mS in all. Ld at Q 8 (1.89 mS)
  with the bank, M2 and the detector stand-in takes 2.47 to 2.59 mS (lna_core_ac
  with Rd removed). At the cap-high crossing the load and Rd share the remaining
  2.5 mS, so Rd can carry at most about 6% of the loss. With the architecture's 35%
  the load is held to about 22% of the loss, 1.15 mS at Q 3, and the swing is at
  least 0.43 V even with no spread (0.39 V with a 10 nH Ld).
- With the tank conductance capped, V_t = Gm V_emf / G_total (V_emf 63.2 mV) limits
  the transconductance from the EMF to the drain to about 32 mS at the highest-gain
  point, against 39 mS today. With Ls and the board's Lg fixed, Gm follows
  Rin/(Rs + Rin), so a 20% cut takes Rin from about 45 to 30 ohm (S11 near -12 dB
  typical) and needs gm1 about 35% lower, which is about half the core current.
- We expected the spread to rise toward 2 dB, because the Rd/Rb tracking is lost
  (about 0.7 dB of res-corner compensation at a 28% share) and M1 at half the
  current follows the bias less closely over temperature. NF should rise by about
  0.4 dB, and S22 should improve as the load approaches the rest of the tank's
  conductance.

The trial netlists are copies under build/swing_try, with circuits/ untouched.
rapidtune.crossings reads circuits/ only, and its core block simulates the
extracted lna_core, which a schematic copy does not change. A scratch script
(not kept in the repository) therefore ran lna_core_ac and the sparam deck at the same 32 points
through rapidtune.blocks.run_bench, with the copy in place of the lna_core
schematic. The sparam runs use the schematics of every block, bias_gen included,
and the top level's 11.7 nH Ld. The attempt's lna_core_ac figures were repeated by
``python -m rapidtune.crossings --blocks tank --jobs 2 --dir
build/swing_try/crossings_v6 --doc build/swing_try/crossings.rst`` on scratch
commit 2e3fc8c, which holds the copy in circuits/ and is reverted by a8bf5f9. That
run gave the same 0.30 to 0.39 V. The attempt changes three parts of lna_core:

====  =============================  ====================================
Part  Re-centred core                Third attempt
====  =============================  ====================================
Rd    four of 3.08 kohm (l = 12.14)  four of 20 kohm (w = 1.41, l = 85.5)
C1    2.29 pF (side 33.68)           2.55 pF (side 35.56)
C2    6 pF (side 54.62)              3.5 pF (side 41.68)
M3    W1/10 (w = 20, nf = 4)         W1/5 (w = 40, nf = 8)
====  =============================  ====================================

The table gives the range over the 32 points, both on the schematic. The top-level
figures come from the sparam deck, which reads S11, S22 and NF as the worst over
the codes within 0.5 dB of the best S21, while lna_core_ac reads them at the best
code.

=================================  ===============  ==============  ==========
Figure                             Re-centred core  Third attempt   Limit
=================================  ===============  ==============  ==========
swing at -20 dBm, lna_core_ac (V)  0.40 to 0.53     0.30 to 0.39    0.4
swing at -25 dBm, lowest (V)       0.23             0.17            0.12
core current, lna_core_ac (mA)     1.37 to 1.44     0.70 to 0.74
S21, lna_core_ac (dB)              9.90 to 12.24    10.69 to 12.52
S21, top level (dB)                10.63 to 11.53   10.73 to 12.75  10.3 to 12
S21 spread, top level (dB)         0.89             2.02            2
S11, top level, worst (dB)         -16.5            -12.0           -10
NF, top level, worst (dB)          1.95             2.35            3.5
S22, lna_core_ac (dB)              -7.5 to -5.8     -31.1 to -20.7
S22, top level (dB)                -5.8 to -4.7     -11.3 to -9.2   -10
loaded Q, best code                2.94 to 3.34     2.78 to 3.06    3 to 3.5
step (% of frequency)              1.21 to 2.22     1.23 to 2.35    1.3 to 2.1
best code, lna_core_ac             4 to 11          4 to 11         2 to 13
best code, top level               4 to 12          4 to 11         2 to 13
M2 worst terminal pair (V)         1.81             1.68            1.98
=================================  ===============  ==============  ==========

The swing meets 0.4 V with 6 mV to spare (0.394 V) while the top level's S21 holds
10.73 dB, but the attempt breaks three other rows. The loaded Q falls to 2.78 at res
low and cap high, the spread reaches 2.02 dB, and the top level's highest S21 is
12.75 dB against the 12 dB stretch. The output is now matched at the best code
(-20 dB or better on the core bench, -30 dB at the top level's worst point, ff, res
low, cap low, 85 C, 1.9 V). At a loaded Q near 3 the gain is flat enough that codes
7 to 15 lie within 0.5 dB of the best code 11 there, and code 7 gives -9.2 dB.

We also ran the end of the range with Rd removed, on the same benches and points.
With M3 at 45 um (nf = 9) the loaded Q is 3.02 to 3.30, but the swing is 0.31 to
0.40 V, the top level's S21 is 10.51 to 12.78 dB and the spread 2.27 dB. With M3
at 50 um (nf = 10) the swing falls to 0.38 V, but the top level's S21 drops to
10.01 dB, the spread is 2.42 dB and S11 reaches -10.8 dB. Removing Rd by lengthening
it instead (four of 200 kohm) adds enough resistor capacitance to put the best code
at 1.

The budget is out of reach of this architecture. With Ld of 10 to 15 nH at Q 8,
a loaded Q of 3 to 3.5 and Rd carrying the loss that holds the spread down, the
load cannot take the conductance that the swing needs. Every version that brings
lna_core_ac under 0.4 V gives up the loaded Q, the spread or the top level's gain.
Part of the gap comes from the bench itself: its ideal source spreads the gain by
2.3 dB on today's core, against 0.89 dB with bias_gen. The best figure on the
drawn circuit stays 0.40 to 0.53 V, and circuits/ is unchanged. Lowering the swing
would take more tank conductance at the same Q, which means a smaller Ld with a
larger bank, or a budget read with the real bias.

Corner gain with a fixed bias current
-------------------------------------

With the ideal 150 uA bench source, the best-code S21 is 11.9 dB at ss, 1.7 V,
-40 C and 9.8 dB at ff, 1.9 V, 85 C. The ff figure is below the 10 dB limit, and
the spread is 2.1 dB. A fixed current lets gm1 fall with temperature in weak
inversion. bias_gen's beta multiplier holds gm1 near 1/Rb instead. size.py's
res and cap corner runs scale the reference as 1/Rb and move S21 by -0.03 and
-0.04 dB (res high and low), +0.24 dB (cap high) and -0.40 dB (cap low). This must be rechecked with bias_gen in
place of the ideal source.

S21 under 10 dB at a passive crossing
-------------------------------------

With ss transistors, res high and cap low at -40 C and 1.7 V, the best code gave
9.97 dB, and the 32 crossing points spanned 9.97 to 11.95 dB (sparam bench through
rapidtune.crossings, schematic, commit 1a65ea5). Three effects of about the same
size added up:

- cap low took 0.6 dB. C2 was 2 pF, whose susceptance at 866 MHz (12 mS) is below
  the 50 ohm's 20 mS, so the load conductance at the tank followed the absolute value
  of C1 rather than the C1:C2 ratio.
- res high took 0.7 dB, because gm1 follows 1/Rb and Rd carried only 36% of the loss.
- 85 C gave 0.6 dB more than -40 C. The bias current rises by about 60% over that
  range, and M1 at gm/ID 16.8 (L = 0.25) turns more of it into gm1 than the beta
  multiplier's constant-gm relation allows for.

We raised C2 to 6 pF and C1 to hold the load (Cfix gives up what the tap adds to the
tank). At the six outermost crossing points (sparam bench, schematic) the cap effect
fell to 0.1 dB or less, but S21 still spanned 10.28 to 11.70 dB. Raising C1 for
0.6 dB more gain put the top of the 32 points at 12.28 dB (ff, res low, cap high,
85 C, 1.9 V). Two more versions were set aside on the six points:

- Ls of 4.0 and 4.7 nH, with Ce trimmed to hold the input resonance, cut the spread
  to 1.31 and 1.29 dB, but cost 0.7 to 1.2 dB of gain and took S11 to -10 dB.
- M1 at W = 250 and 200 with L = 0.25 cut it to 1.31 and 1.18 dB, but Ce had to grow
  to 206 and 267 fF, far above 30% of Ct, to keep the input tuned to the board's Lg.

A longer channel did better. L = 0.35 gave a spread of 1.06 dB and L = 0.5 at
W = 150 gave 0.56 dB, with the gain 0.5 and 1.5 dB lower. In stronger inversion M1's
gm follows the beta multiplier's 1/Rb over temperature. The gm/ID tables hold
L = 0.5 and not 0.35, so the core now uses M1 at W = 200, L = 0.5 (gm/ID 11.4), Ce of
39 fF, and a load of 1.22 mS (C1 2.29 pF, C2 6 pF) against an Rd of 770 ohm, which
is 28% of the loss. size.py sizes that core with a port resistance of 45 ohm, which
returns the top level's Ls of 3.33 nH, and it now rejects any width whose Lg is more
than 5% from the board's 44.4 nH.

The crossing run (doc/crossings.rst, commit 5f569d5) spans 10.77 to 11.66 dB. The
temperature term is now under 0.1 dB and the cap term about 0.15 dB. The res term
(0.57 dB) is the largest left, and a larger Rd share would cut it only at the cost
of gain or of the loaded Q.

Bank switches above 1.98 V
--------------------------

The off bank switches' nodes were pulled up to vdd, and the node follows the tank's
swing through its MIM, so the drain rose 2.2 to 2.3 V above the grounded gate with
a -20 dBm carrier (design review, finding 14). The pull-ups now return to a node
held at 0.55 vdd by a 45 and 55 kohm res_high_po divider with a 1 pF MIM.

In the crossing run, the stress copy of lna_core_ac (best code, -20 dBm) puts the
worst pair of a bank switch at 1.91 V, which is an on switch's gate at a 1.9 V vdd.
The lowest switch drain is -0.01 V, an on switch's drain. Fixed-code transients of
the top level with a -20 dBm carrier (ss, tt and ff, codes 0, 1, 4, 7, 11, 14 and 15,
schematic, a deck kept outside the repository) kept the off drains between 0.30 and
1.39 V. M2's drain-source peaks at 1.81 V in the crossing run (ss, res high, cap low,
-40 C, 1.9 V, with the bench's ideal 1.2 V vcas) and at 1.58 V in the calibration at
ss and -20 dBm (doc/carrier.rst).

Bank steps
----------

The bank itself is unchanged, and so is its binary-weighting limit (see Tuning steps
and range). Over the 32 crossing points (lna_core_ac, schematic) the steps span
1.21 to 2.22% against 1.3 to 2.1%: the smallest are at cap low and the largest at cap
high, because the MIM share of the tank moves with the cap corner. 866 MHz falls
within codes 4 to 11, and the bank Q is at least 32 at codes 1 to 15 and 25.5 at
code 0.
