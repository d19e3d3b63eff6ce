lna_core layout
===============

lna_core and its bank are drawn by one gdstk script, layout/lna_core.py.
``make layout`` runs it with the project's Python and writes
build/layout/lna_core.gds, then renders doc/plots/lna_core_layout.png from that
GDS with KLayout. The script reads every device size from
circuits/lna_core.spice and circuits/cap_bank.spice, so a change of widths,
finger counts, MIM sides or resistor lengths needs only a new run. Only the
script and the PNG are committed.

.. figure:: plots/lna_core_layout.png

   The drawn lna_core as written by ``make layout`` at commit 6d8f0a8 (drawing,
   not a simulation). Metal 4 is ochre, metal 3 cyan, MIM top plates dark brown,
   res_high_po bodies pink.

Floor plan
----------

The cell is 202.3 um by 113.2 um (22,895 um2, aspect 1.79). It has three
columns:

- Left: Cin at the bottom with rf_in on the left edge, Cf (ibias) and Cb (vcas)
  above it. Cf and Cb share their bottom plates, and each has a vss pin on the
  left edge. ibias and vcas enter on metal 2 on the left edge in the gaps
  between the MIMs.
- Middle: M3 and M1 in one row at the bottom, M2 above M1, the tank bus, the
  bank switches and their lines, the 6 by 6 bank array and Rd above it with
  the vdd pin on the top edge. Ce stands right of M1 beside the src drop to the
  bottom edge.
- Right: C2 at the bottom with the bank's resistor field under its plate and
  the code pins on the bottom edge, C1 above it with the tank pin on the right
  edge, the off-bias capacitor beside C1, and rf_out, vss and vdd pins on the
  right edge.

A closed substrate tap ring runs round the cell and is returned to C2's
bottom plate by its own via stack. The core has one ground, vss, and no n-well.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Kind
     - Drawn as
   * - M1, M2, M3 (RfNfet)
     - One row of 2.5 um fingers between 0.33 um source and drain stripes.
       Each stripe carries a licon column, li, metal 1 and via1 to one of two
       metal 2 bars over the diffusion, sources on the low bar and drains on
       the high bar. Each finger's poly is contacted in a strap beyond the
       diffusion by its own block of licons, mcons and via1. M1 and M3 have a
       dummy finger at each end tied to the outer source stripe.
   * - bank switches (Nfet)
     - The earlier single-row drawing, with their sources dropped to a metal 3
       strap.
   * - cap_mim_m3_1
     - capm over a metal 3 bottom plate with a 0.6 um rim, via3 on a 0.8 um
       pitch and a metal 4 top plate. The top plate is the first pin.
   * - res_high_po
     - Poly with the POLYRES body, 2.16 um heads with licon slots, RPM, PSDM
       and NPC over the cell, split into segments joined head to head on
       metal 1.

Every array of cuts is drawn in blocks of at most 3 by 3 cuts with one cut left
out between blocks. Magic reads touching cuts as one contact, and its
resistance extraction joins the two layers at a single point of that contact.
An unbroken row of licons along M1's strap therefore extracted as a feed from
the strap's middle (70.9 ohm effective), and the blocks brought it to 4.7 ohm
on the same 40-finger drawing. The S/D stripes keep unbroken columns, because
each stripe is one device terminal in the extraction anyway.

Matching
--------

- M3 stands in M1's row with the same 2.5 um fingers, the same L and the same
  orientation, with dummies at both ends of each and a tap column between them.
- M2 sits on M1 with the same finger width, and M1's drain bar joins M2's
  source bar on metal 2.
- The 15 bank units share one array. The inner 4 by 4 block is placed common
  centroid, with bit 3 on the edges, bit 2 on the corners and bits 1 and 0
  round the centre, whose fourth place is a dummy with both plates on tank. A
  ring of dummies with both plates on vss surrounds the block. One ring place
  facing C1 is left as a bare metal 3 plate, so that the tank bridge can pass
  at a unit's height.
- The four Rd resistors stand side by side in one implant.

Feeds and returns
-----------------

The hand estimates below were read from the drawing with the sheet resistances
and contact resistances of Magic's sky130A tech (li1 12.8 ohm/sq, poly 48, metal 1
and 2 0.125, metal 3 and 4 0.047, a poly licon 152 ohm, a diffusion licon 185 ohm,
via2 and via3 3.4 ohm). A sheet fed from one end that feeds taps spread evenly
along it counts a third of its end-to-end resistance. The extracted figures are
the effective resistances that layout/reduce.py computes on signoff's RC
extraction (``make extract``, drawing of commit 6d8f0a8): the feed node is
grounded and every terminal draws the same share of the current. Magic lumps
each finger's gate at its middle, which counts the poly of a single-sided finger
as Rsh W/(2L) where a distributed gate gives Rsh W/(3L).

.. list-table:: Feeds and returns, ohm
   :header-rows: 1

   * - Path
     - Drawn as
     - Hand estimate
     - RC extraction
     - Limit
   * - Cin's top plate to M1's gates
     - metal 4 bus 3 um by 70 um fed from Cin, a via stack and a licon block
       (4 cuts) on every finger
     - 0.4 bus, 0.5 contacts, 1.5 finger poly
     - 3.71 in all, of which 2.8 is the fingers' own poly as Magic lumps it
       and about 0.9 the feed
     - 1 (feed)
   * - Cb's top plate to M2's gates
     - metal 3 riser 1 um by 65 um, metal 4 across Rg's drop, straps on both
       ends of every finger
     - 3.4 wiring, 1.7 finger poly
     - 10.3 (18.3 from the vcas pin)
     - 20
   * - Cf's top plate to M3's gates
     - metal 2 riser 0.6 um by 35 um, one-sided strap
     - 7 wiring, 15 finger poly, 5 contacts
     - 39.5
     - 50
   * - M1's sources to the src pin
     - metal 3 and 4 sheet 2.5 um by 70 um over the row, drop 3 um wide
     - 0.2 sheet, 0.65 diffusion contacts
     - 1.18 with the contacts
     - 0.5 (wiring)
   * - C2's bottom plate to vss
     - the plate carries the vss pins on the right and bottom edges
     - 0.02
     - 0.04
     - 0.5
   * - Cfix's bottom plate to vss
     - metal 3 tab to the switch strap, then into C2's plate
     - 0.26
     - 0.21
     - 0.5
   * - Cb and Cf to vss
     - their own left-edge pins, 4 um metal 3 each
     - 0.01 to their pins, 0.75 to the pin at C2 through the ring and the
       off-bias capacitor's plate
     - 0.75 and 0.80 to the pin at C2, the one node that the RC netlist gives
       the port
     - 0.5
   * - bank switch sources to vss
     - via stacks into a 4 um metal 3 strap doubled on metal 4
     - 0.3 wiring, about 1 for the switches' diffusion contacts
     - 1.34 with the contacts
     - 0.5 (wiring)
   * - tank pin to the bank's units
     - C1's plate, a unit-tall metal 4 bridge (8.75 um by 80 um) with metal 3
       under half of it, the sheet over the units
     - 0.45
     - 1.17
     -
   * - tank pin to C1, C1 to C2
     - C1's own plate; a 14 um tab with a via3 array onto C2's top plate
     - 0.05; 0.05
     - 0.05; 0.14
     -

The limits are those of the issue that asked for the redraw. The RC netlist
ties each port to one point of its net: for vss that is the label by C2, so the
extracted figures for Cb and Cf run to that pin, while their own pins are beside
them. The source and switch figures include the diffusion contacts, which the
stripes' width fixes. Without them the wiring is within its limit by hand.

The RF returns have little inductance against the lumped parts. A strip of
length l and width w has about 0.2 l (ln(2l/w) + 0.5) nH with l in mm: the src
drop and sheet about 20 pH against Ls of 3.33 nH, the gate bus about 60 pH
against 44 nH of Lg, the tank bridge about 55 pH against Ld of 11.7 nH (0.5%),
and the switch strap about 55 pH, 0.3 ohm of reactance at 866 MHz in series with
a bit's switch.

Netlist for simulation
----------------------

``make extract`` runs ``signoff extract`` twice: layout/extract_rc.toml gives
Magic's RC netlist (build/layout/lna_core.rc.spice, about 20,000 resistors) and
layout/extract.toml its capacitance-only netlist. layout/reduce.py merges the
fingers of the latter (layout/merge_fingers.py) and puts one resistor, the
effective resistance from the RC netlist, in front of each terminal group in
the table above and of each bit's units (build/layout/lna_core.reduced.spice).
signoff/rapidtune.toml simulates that netlist, whose calibration transient costs
about what the merged one did, where the RC netlist's operating point alone
takes about 40 s with the Sparse solver.

The core configuration runs both side by side (core_reduced bench,
rapidtune/core_compare.py, one deck for each netlist).

MIM overlap
-----------

Magic's sky130A tech applies ``defaultoverlap allm4 metal4 allm3 metal3 84.03``
and allm3 holds the mimcap type, so every capm adds 84 aF/um2 between its plates
on top of the MIM model, which holds the whole plate capacitance. The extraction
shows it: 90.5 fF between gate and rf_in across Cin against 86.0 fF of overlap,
283 fF across C2 against 251 fF, 102 fF across C1 against 95 fF. ``make
mim-check`` writes the reduced netlist less that overlap (939 of Magic's 1647 fF
of wiring remain) and runs the sparam bench on it with ``-D core=corrected``:

.. list-table:: sparam on the corrected netlist (make mim-check, drawing of commit 6d8f0a8)
   :header-rows: 1

   * - Corner
     - S21, dB
     - NF, dB
     - S11, dB
     - Best code
   * - ss, -40 / 27 / 85 C
     - 10.08 / 10.23 / 10.29
     - 1.57 / 1.96 / 2.29
     - -15.5 / -15.8 / -15.9
     - 2 / 1 / 1
   * - tt
     - 10.29 / 10.40 / 10.46
     - 1.48 / 1.86 / 2.17
     - -17.0 / -17.0 / -16.9
     - 4 / 4 / 4
   * - ff
     - 10.46 / 10.55 / 10.58
     - 1.40 / 1.76 / 2.06
     - -17.4 / -17.0 / -16.8
     - 7 / 7 / 7

The corrected netlist moves the best code up by one at tt. The tank still sits
in the lower half of the bank, which is listed in signoff/pending
(mim:tank_centre), and signoff signs off on Magic's capacitance (mim:overlap).

Results
-------

``signoff sim signoff/lna_core.toml core`` on the drawing of commit 6d8f0a8
(RC extraction, best code of each point):

.. list-table:: core bench on the RC extraction
   :header-rows: 1

   * - Corner
     - S21, dB (-40 / 27 / 85 C)
     - NF, dB
     - S11, dB
     - Best code
   * - ss
     - 10.23 / 10.37 / 10.42
     - 1.56 / 1.95 / 2.28
     - -14.9 / -15.4 / -15.6
     - 1
   * - tt
     - 10.51 / 10.61 / 10.66
     - 1.46 / 1.84 / 2.15
     - -17.6 / -17.9 / -18.0
     - 3
   * - ff
     - 10.71 / 10.78 / 10.79
     - 1.38 / 1.73 / 2.03
     - -21.0 / -20.6 / -20.4
     - 7

The locked core_s21 row (10 dB) is met at every point. The drawn core's budget of
10.3 dB is missed at ss, -40 C by 0.07 dB, and NF stays under its 2.5 dB. The
planted end-fed gate strap (tests/faults/m1_gate_end_fed.patch) drops S21 to
3.05 dB at tt on the reduced netlist of the patched drawing, with 338 ohm of gate
feed. The clean-clone CI run's figures are in the README.

Design failures
---------------

Tap strips overlapping at the corners
   The first tap ring drew the right column over the ends of the bottom and
   top strips. Their licon and mcon arrays sat on different grids, and the
   DRC of ``signoff run signoff/lna_core.toml --only drc`` failed licon.1,
   licon.2, ct.1 and ct.2. The column now stops at the strips' edges.

li notches at tap joints
   With li inset 0.05 um from the tap edges, the joints of the ring left
   notches narrower than 0.17 um (li.3 in KLayout and Magic, same run). li now
   covers the whole tap.

Vias on a 0.5 um MIM rim
   The bottom plate taps and the dummy shorts put via2 and via3 0.25 um from
   the capm edge, which left 0.05 um of metal 3 outside them (m3.4 and via3.4,
   same run). The rim is now 0.6 um.

Two via arrays on one gate line
   A gate resistor's riser and its switch's gate stub landed on the same gate
   line less than 1 um apart. Their via1 arrays were centred on different
   boxes and came 0.125 um apart (via.2, same run). We first joined such pairs
   on metal 2. The later floor plan puts the resistors right of the array,
   far from the switch pads.

vdd shorted to vss
   ``signoff run signoff/lna_core.toml --only drc,lvs`` reported the ports vdd
   and vss shorted. The vdd gate line ran to the field's right edge and
   touched the rail's riser to the switch tap, so the substrate took the vdd
   label. The riser moved 2 um right, and the present floor plan has no riser
   there at all.

Core bench printed the code
   The first benches/core.sp kept its S21 vector in the ac plot, which the loop
   destroyed, and it printed s21_db = 15 at every point of ``signoff sim
   signoff/lna_core.toml core --corner tt``. Indexing the one-point ac result
   then failed with "indexing a scalar". The vectors now live in the const
   plot, as in the sparam bench, and the one-point result is used as a scalar.

First RF redraw fed from the strap's middle
   The redraw with a metal gate bus along M1's strap gave S21 of 8.22 dB at tt on
   signoff's RC extraction (``signoff sim signoff/lna_core.toml core --corner tt``).
   Magic had read the strap's licon, mcon and via1 rows as single contacts, each
   joined at its middle, so the fingers were fed along 40 um of poly and li1
   (70.9 ohm effective). Cuts are now drawn in blocks of 3 by 3.

Gate capacitance of double straps and short fingers
   Contacting every finger at both ends on 80 fingers of 2.5 um brought the
   gate's resistance to 2.0 ohm but its wiring to 70 fF to vss, 32 fF to src and
   26 fF to mid, because M1's drain join crossed the far strap. S21 on the
   reduced netlist stayed at 9.97 dB at tt. One strap, on the source side, and
   a metal 4 gate bus clear of the substrate took the gate wiring to 42, 31 and
   10 fF and S21 to 10.42 dB.

A 0.6 um tank bridge
   The bank reached C1 and the tank pin through a 0.6 um metal 4 bridge in a
   gap of the dummy ring. The tank's circulating current crosses it, and
   shorting the tank's resistors in the RC netlist raised S21 by 0.34 dB. The
   bridge now passes at a unit's height where one dummy is left out, with metal
   3 under half of it, and C1's tab holds a via3 array; S21 rose from 10.11 to
   10.47 dB at tt on the RC netlist.

Cb and Cf returned through the bank's track lines
   Cb and Cf reached the pin at C2 through 0.8 um metal 1 lines (38 ohm). The
   ring's rims are bridged into one metal 3 frame joined to the off-bias
   capacitor's plate and through a wide strap to C2's (0.75 ohm).

Input match moved by the drawn gate
   The drawn gate adds about 42 fF to vss, 31 fF to src and 10 fF to mid, which
   put the input's resonance under 866 MHz (S11 -10.9 dB and S21 9.87 dB at ss,
   -40 C on the reduced netlist). Ce is drawn 25 fF short of its sized value,
   and Cin is 2.07 pF rather than the sizing's 3 pF. At ss, -40 C S21 rose to
   10.09 dB on the same bench and S11 to -14.8 dB.

Reduced netlist under the RC extraction
   The first reduced netlist lumped only the gate, source and return
   resistances and read 0.52 dB above the RC extraction at tt. Lumping the
   tank's, rf_out's and each bit's resistances as well brought it within 0.07 dB
   of that drawing, but on the present one it reads 0.14 dB under the RC
   extraction at tt (core_reduced bench). Each lump alone moves S21 as much in
   both netlists, so the miss is in how the lumps act together; it is listed in
   signoff/pending.
