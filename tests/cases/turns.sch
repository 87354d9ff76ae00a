v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test input: devices at every turn and mirror, each pin on a port where the placement puts it.
M9 has one wire through drain, body and source, and the wires at x = 1000 cross without joining.
Every label is a port: with plain labels on gate and body pins, xschem's batch netlist exits with status 10.} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 1 0 {name=M2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 2 0 {name=M3 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 3 0 {name=M4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 1 {name=M5 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 1 1 {name=M6 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 2 1 {name=M7 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 3 1 {name=M8 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 1 0 {name=C1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 2 0 {name=C2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 200 0 0 {name=M9 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M10 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 360 0 0 {name=M11 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} 20 -30 0 0 {name=l1 lab=m1_d}
C {devices/iopin.sym} -20 0 0 0 {name=l2 lab=m1_g}
C {devices/iopin.sym} 20 30 0 0 {name=l3 lab=m1_s}
C {devices/iopin.sym} 20 0 0 0 {name=l4 lab=m1_b}
C {devices/iopin.sym} 170 20 0 0 {name=l5 lab=m2_d}
C {devices/iopin.sym} 200 -20 0 0 {name=l6 lab=m2_g}
C {devices/iopin.sym} 230 20 0 0 {name=l7 lab=m2_s}
C {devices/iopin.sym} 200 20 0 0 {name=l8 lab=m2_b}
C {devices/iopin.sym} 380 30 0 0 {name=l9 lab=m3_d}
C {devices/iopin.sym} 420 0 0 0 {name=l10 lab=m3_g}
C {devices/iopin.sym} 380 -30 0 0 {name=l11 lab=m3_s}
C {devices/iopin.sym} 380 0 0 0 {name=l12 lab=m3_b}
C {devices/iopin.sym} 630 -20 0 0 {name=l13 lab=m4_d}
C {devices/iopin.sym} 600 20 0 0 {name=l14 lab=m4_g}
C {devices/iopin.sym} 570 -20 0 0 {name=l15 lab=m4_s}
C {devices/iopin.sym} 600 -20 0 0 {name=l16 lab=m4_b}
C {devices/iopin.sym} 780 -30 0 0 {name=l17 lab=m5_d}
C {devices/iopin.sym} 820 0 0 0 {name=l18 lab=m5_g}
C {devices/iopin.sym} 780 30 0 0 {name=l19 lab=m5_s}
C {devices/iopin.sym} 780 0 0 0 {name=l20 lab=m5_b}
C {devices/iopin.sym} 970 -20 0 0 {name=l21 lab=m6_d}
C {devices/iopin.sym} 1000 20 0 0 {name=l22 lab=m6_g}
C {devices/iopin.sym} 1030 -20 0 0 {name=l23 lab=m6_s}
C {devices/iopin.sym} 1000 -20 0 0 {name=l24 lab=m6_b}
C {devices/iopin.sym} 1220 30 0 0 {name=l25 lab=m7_d}
C {devices/iopin.sym} 1180 0 0 0 {name=l26 lab=m7_g}
C {devices/iopin.sym} 1220 -30 0 0 {name=l27 lab=m7_s}
C {devices/iopin.sym} 1220 0 0 0 {name=l28 lab=m7_b}
C {devices/iopin.sym} 1430 20 0 0 {name=l29 lab=m8_d}
C {devices/iopin.sym} 1400 -20 0 0 {name=l30 lab=m8_g}
C {devices/iopin.sym} 1370 20 0 0 {name=l31 lab=m8_s}
C {devices/iopin.sym} 1400 20 0 0 {name=l32 lab=m8_b}
C {devices/iopin.sym} 30 200 0 0 {name=l33 lab=c1_c0}
C {devices/iopin.sym} -30 200 0 0 {name=l34 lab=c1_c1}
C {devices/iopin.sym} 200 230 0 0 {name=l35 lab=c2_c0}
C {devices/iopin.sym} 200 170 0 0 {name=l36 lab=c2_c1}
C {devices/iopin.sym} 600 170 0 0 {name=l37 lab=tied}
C {devices/iopin.sym} 560 200 0 0 {name=l38 lab=m9_g}
C {devices/iopin.sym} 900 200 0 0 {name=l39 lab=cross_h}
C {devices/iopin.sym} 940 100 0 0 {name=l40 lab=t}
C {devices/iopin.sym} 1120 170 0 0 {name=l41 lab=m10_d}
C {devices/iopin.sym} 1120 230 0 0 {name=l42 lab=m10_s}
C {devices/iopin.sym} 1120 200 0 0 {name=l43 lab=m10_b}
C {devices/iopin.sym} 1040 330 0 0 {name=l44 lab=m11_d}
C {devices/iopin.sym} 1040 390 0 0 {name=l45 lab=m11_s}
C {devices/iopin.sym} 1040 360 0 0 {name=l46 lab=m11_b}
N 600 170 600 230 {}
N 900 200 1080 200 {}
N 1000 100 1000 360 {}
N 940 100 1060 100 {}
