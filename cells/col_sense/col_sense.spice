* col_sense: single-ended read sense of one rf8x8 column
* Hand-written. Sizes follow design/periphery.json. The sense inverter's wide pfet and long nfet
* put its trip point above half the supply.
.subckt col_sense RBL SENSE_N Q VDD VSS
* sense inverter
XSP SENSE_N RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XSN SENSE_N RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
* output inverter
XOP Q SENSE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XON Q SENSE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
