* col_pre: read-bitline precharge of one rf8x8 column
* Hand-written. Sizes follow design/periphery.json.
.subckt col_pre PRE_N RBL VDD
XPRE RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
