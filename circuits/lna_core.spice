.include cap_bank.spice

* Sizes of M1, M3, Ce, Rd, C1 and C2 come from python -m rapidtune.size, which fails if
* they differ from this file. MIM pin c1 is the bottom plate.
.subckt lna_core rf_in rf_out tank src ibias vcas code3 code2 code1 code0 vdd vss

* INPUT
xcin gate rf_in sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2.07 pF: the sizing takes 3 pF, and this re-centres the input on the drawn core, whose gate wiring adds about 50 fF to vss and mid
xm1 mid gate src vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=80 ad=29 as=29.72 pd=223.2 ps=228.8 ; lowest NF of eq. (3) at the gain target and the board's Lg, gm/ID 11.4; L = 0.5 keeps gm1 near the bias's 1/Rb over temperature
xce gate src sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 ; 14 fF: Ct wants 39 fF here, and the drawing adds about 25 fF of gate to src wiring

* CASCODE
xm2 tank vcas mid vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=120 ad=43.5 as=44.22 pd=334.8 ps=340.4 ; gm2 near gm1 keeps eq. (1) close to its long-channel value
xcb vcas vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF

* BIAS MIRROR
xm3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 ; W1/10, same finger width
xcf ibias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, filters M3 and bias noise ahead of Rg
xrg ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=19.7 ; 20 kohm, well above the gate impedance; with Cin it sets the gate's settling at start-up

* TANK
xrd1 vdd tank vss sky130_fd_pr__res_high_po w=1.41 l=12.14 ; four of 3.08 kohm, 28% of the tank loss
xrd2 vdd tank vss sky130_fd_pr__res_high_po w=1.41 l=12.14
xrd3 vdd tank vss sky130_fd_pr__res_high_po w=1.41 l=12.14
xrd4 vdd tank vss sky130_fd_pr__res_high_po w=1.41 l=12.14
xcfix tank vss sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55 ; 65 fF, puts 866 MHz at code 7 with 12 nH
xbank tank code3 code2 code1 code0 vdd vss cap_bank

* OUTPUT TAP
xc1 tank rf_out sky130_fd_pr__cap_mim_m3_1 w=33.68 l=33.68 ; 2.29 pF, loads the tank with 1.22 mS from 50 ohm
xc2 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62 ; 6 pF, its susceptance well above the 50 ohm's conductance, so the load follows C1:C2 more than the MIM corner

.ends lna_core
