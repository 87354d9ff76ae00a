v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test input: two nfets in series. The net mid runs by wire from M1's drain to a label, and reaches
M2's source only through a second label of the same name.} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M2 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} -200 -220 0 1 {name=p1 lab=a}
C {devices/iopin.sym} -200 60 0 1 {name=p2 lab=b}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=g}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} 20 -130 3 0 {name=l2 lab=mid}
N 20 -30 20 -60 {}
N 20 -190 20 -220 {}
N 20 -220 -200 -220 {}
N 20 30 20 60 {}
N 20 60 -200 60 {}
N -200 0 -20 0 {}
N -60 0 -60 -160 {}
N -60 -160 -20 -160 {}
N 20 0 60 0 {}
N 60 0 60 60 {}
N 60 60 20 60 {}
N 20 -160 60 -160 {}
N 60 -160 60 0 {}
