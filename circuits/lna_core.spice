.include cap_bank.spice

* Sizes of M1, M3, Ce, Rd and C1 come from python -m rapidtune.size, which fails if
* they differ from this file. MIM pin c1 is the bottom plate.
.subckt lna_core rf_in rf_out tank src ibias vcas code3 code2 code1 code0 vdd vss

* INPUT
xcin gate rf_in sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3 pF, six times Ct so it barely detunes the input
xm1 mid gate src vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.25 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 ; lowest NF of eq. (3) at the gain target with gm/gds above 40, gm/ID 16.8
xce gate src sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 ; 146 fF, sets Ct for 11 dB and stays under 30% of Ct

* CASCODE
xm2 tank vcas mid vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 ; gm2 near gm1 keeps eq. (1) close to its long-channel value
xcb vcas vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF

* BIAS MIRROR
xm3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; W1/10, same finger width
xcf ibias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, filters M3 and bias noise ahead of Rg
xrg ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=19.7 ; 20 kohm, well above the gate impedance; with Cin it sets the gate's settling at start-up

* TANK
xrd1 vdd tank vss sky130_fd_pr__res_high_po w=1.41 l=9.49 ; four of 2.47 kohm, 36% of the tank loss
xrd2 vdd tank vss sky130_fd_pr__res_high_po w=1.41 l=9.49
xrd3 vdd tank vss sky130_fd_pr__res_high_po w=1.41 l=9.49
xrd4 vdd tank vss sky130_fd_pr__res_high_po w=1.41 l=9.49
xcfix tank vss sky130_fd_pr__cap_mim_m3_1 w=22.32 l=22.32 ; 1.01 pF, puts 866 MHz at code 7 with 12 nH
xbank tank code3 code2 code1 code0 vdd vss cap_bank

* OUTPUT TAP
xc1 tank rf_out sky130_fd_pr__cap_mim_m3_1 w=21.66 l=21.66 ; 0.95 pF, loads the tank with 0.77 mS from 50 ohm
xc2 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF

.ends lna_core
