* afe as Magic names its pieces, with only the input devices: two fingers of MN1 and one of MP1
* Each finger sits on a piece of its nets, the second with drain and source swapped. A finger of another
* length, and one whose drain is elsewhere, are not MN1's. Resistors hold in and inp where the Krummenacher
* network and MPR would, keep the drains near the rails, and load the other ports.
.subckt afe vdd vss in csa_out iref vbl vdd_disc vth idisc hit
X0 xcsa_n1__a_100_0t0 in__label2xt0 vss__label1xt0 vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X1 vss__label1xt1 in__label2xt1 xcsa_n1 vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X2 xcsa_n1 in vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X3 vss in vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X4 xcsa_p1__a_200_0t0 xcsa_inp vdd__label0xt0 vdd sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
R0 xcsa_n1__a_100_0t0 xcsa_n1 5.0
R1 in__label2xt0 in 5.0
R2 in__label2xt1 in 5.0
R3 vss__label1xt0 vss 1.0
R4 vss__label1xt1 vss 1.0
R5 vdd__label0xt0 vdd 1.0
R6 xcsa_p1__a_200_0t0 xcsa_p1 1.0
R7 vdd xcsa_n1 10
R8 xcsa_p1 vss 10
R9 vdd in 600k
R10 in vss 400k
R11 vdd xcsa_inp 500k
R12 xcsa_inp vss 1000k
R13 vdd iref 100k
R14 vdd_disc idisc 100k
R15 csa_out vss 1meg
R16 hit vss 1meg
.ends afe
