* col_keeper: trimmable read-bitline keeper of one rf8x8 column
* Hand-written. Sizes follow design/periphery.json. Every leg is gated by SENSE_N, which is low
* while RBL is high. The weak leg is on at every code; KT0 and KT1 add legs of weight 1 and 2.
.subckt col_keeper KT0 KT1 SENSE_N RBL VDD VSS
* weak leg, on at every code
XKWA KW SENSE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.9
XKWB RBL SENSE_N KW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.9
* leg of weight 1, enabled by KT0
XKE1 K1 KT0_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKL1A K1B SENSE_N K1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.9
XKL1B RBL SENSE_N K1B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.9
* leg of weight 2, enabled by KT1
XKE2 K2 KT1_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKL2A K2B SENSE_N K2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.9
XKL2B RBL SENSE_N K2B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.9
* trim inverters
XI0P KT0_N KT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI0N KT0_N KT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P KT1_N KT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI1N KT1_N KT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
