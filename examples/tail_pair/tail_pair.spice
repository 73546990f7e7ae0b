* tail_pair: an nfet pair on the 1:2 mirror that sinks its tail current
.subckt tail_pair DA DB GA GB BIAS VSS B
XA1 DA GA TAIL B sky130_fd_pr__nfet_01v8 w=4 l=1
XA2 DA GA TAIL B sky130_fd_pr__nfet_01v8 w=4 l=1
XB1 DB GB TAIL B sky130_fd_pr__nfet_01v8 w=4 l=1
XB2 DB GB TAIL B sky130_fd_pr__nfet_01v8 w=4 l=1
XIN1 BIAS BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XIN2 BIAS BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XOUT1 TAIL BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XOUT2 TAIL BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XOUT3 TAIL BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
XOUT4 TAIL BIAS VSS B sky130_fd_pr__nfet_01v8 w=4 l=1
.ends tail_pair
