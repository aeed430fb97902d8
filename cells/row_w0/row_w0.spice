* row_w0: write-assist driver of one rf8x8 row
* Hand-written. Sizes follow design/periphery.json. W0 = not WWL, so W0 falls only in the row
* being written. The strong nfet pulls W0 down fast when WWL rises, and the weak long pfet lets it
* rise slowly, so W0 stays low for a while after WWL falls.
.subckt row_w0 WWL W0 VDD VSS
XWP W0 WWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XWN W0 WWL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends
