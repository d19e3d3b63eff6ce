.subckt board_in port rf_in vss
xlg port rf_in lumped_inductor l=44.4n q=40
cpad rf_in vss 0.2p
.ends board_in

.subckt board_out rf_out vss
cpad rf_out vss 0.2p
.ends board_out
