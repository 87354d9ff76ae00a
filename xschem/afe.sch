v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {afe: the pixel channel. The csa's output drives the disc directly (DC-coupled).
The disc has its own supply and reference; trimdac follows.} -240 -260 0 0 0.3 0.3 {}
C {csa.sym} 0 0 0 0 {name=xcsa}
C {disc.sym} 400 20 0 0 {name=xdisc}
C {devices/iopin.sym} 0 -160 3 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 240 1 0 {name=p2 lab=vss}
C {devices/iopin.sym} -240 0 0 1 {name=p3 lab=in}
C {devices/opin.sym} 200 -100 3 0 {name=p4 lab=csa_out}
C {devices/iopin.sym} -240 120 0 1 {name=p5 lab=iref}
C {devices/ipin.sym} -240 160 0 0 {name=p6 lab=vbl}
C {devices/iopin.sym} 400 -160 3 0 {name=p7 lab=vdd_disc}
C {devices/ipin.sym} 220 40 0 0 {name=p8 lab=vth}
C {devices/iopin.sym} 200 180 0 1 {name=p9 lab=idisc}
C {devices/opin.sym} 600 20 0 0 {name=p10 lab=hit}
C {devices/noconn.sym} 430 100 1 0 {name=l1}
C {devices/noconn.sym} 460 100 1 0 {name=l2}
N 0 -160 0 -80 {}
N 0 80 0 240 {}
N 0 240 400 240 {}
N 400 100 400 240 {}
N -240 0 -100 0 {}
N 100 0 200 0 {}
N 200 0 300 0 {}
N 200 0 200 -100 {}
N -60 80 -60 120 {}
N -60 120 -240 120 {}
N -30 80 -30 160 {}
N -30 160 -240 160 {}
N 400 -160 400 -60 {}
N 220 40 300 40 {}
N 340 100 340 180 {}
N 340 180 200 180 {}
N 500 20 600 20 {}
