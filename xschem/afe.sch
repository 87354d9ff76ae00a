v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {afe: the pixel channel.
For now it holds the csa only;
disc and trimdac follow.} 60 90 0 0 0.3 0.3 {}
C {csa.sym} 0 0 0 0 {name=xcsa}
C {devices/iopin.sym} 0 -160 3 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 160 1 0 {name=p2 lab=vss}
C {devices/iopin.sym} -240 0 0 1 {name=p3 lab=in}
C {devices/opin.sym} 240 0 0 0 {name=p4 lab=csa_out}
C {devices/iopin.sym} -240 120 0 1 {name=p5 lab=iref}
C {devices/ipin.sym} -240 160 0 0 {name=p6 lab=vbl}
N 0 -160 0 -80 {}
N 0 80 0 160 {}
N -240 0 -100 0 {}
N 100 0 240 0 {}
N -60 80 -60 120 {}
N -60 120 -240 120 {}
N -30 80 -30 160 {}
N -30 160 -240 160 {}
