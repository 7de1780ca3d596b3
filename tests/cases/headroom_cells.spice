* two-level netlist for the headroom parser
.subckt cell_a VDD VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1 OUT EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinner VDD OUT IN cell_b
XD1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 OUT VSS 1f
.ends
.subckt cell_b VDD D G
XM2 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 G VDD D VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
