* sram8t: read-decoupled dual-port 8T bitcell with a series write-assist device
* Hand-written from the device table of the architecture (Bitcell). Sizes follow design/sizes.json.
.subckt sram8t WBL RBL WWL RWL W0 VDD VSS
* latch, Q side
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD1 Q QB N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTWA N1 W0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* latch, QB side
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* write port
XAX WBL WWL Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
* read port
XRA RBL RWL N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRWA N2 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
.ends
