* extracted-style core for the follower search
.subckt fritone_biquad VDD VSS TP TN BPP BPN IB
X0 TN TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 pd=4.58 as=0.58 ps=4.58
X1 mp np TP VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 pd=24.58 as=3.48 ps=24.58
X2 BPP np mp mp sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
X3 mn nn TN VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 pd=24.58 as=3.48 ps=24.58
.ends
