* col_wdrv: write driver of one rf8x8 column
* Hand-written. Sizes follow design/periphery.json. WBL follows D through two inverters.
.subckt col_wdrv D WBL VDD VSS
XD1P D_N D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XD1N D_N D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2P WBL D_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XD2N WBL D_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
