v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: 4-bit trim DAC. Binary-weighted PMOS units mirror the reference diode MUR, and each bit's switch pair on its
cascode steers the bit's current to outp when the code bit is set, to outn when it is clear.
Sizes: tcl array trimdac in xschem/trimdac.tcl.} -300 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -640 0 1 {name=MUR W="tcleval($trimdac(mur_w))" L="tcleval($trimdac(mur_l))" nf="tcleval($trimdac(mur_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -640 0 0 {name=MU0 W="tcleval($trimdac(mu0_w))" L="tcleval($trimdac(mu0_l))" nf="tcleval($trimdac(mu0_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MC0 W="tcleval($trimdac(mc0_w))" L="tcleval($trimdac(mc0_l))" nf="tcleval($trimdac(mc0_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -330 0 0 {name=MSN0 W="tcleval($trimdac(msw_w))" L="tcleval($trimdac(msw_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 -330 0 1 {name=MSP0 W="tcleval($trimdac(msw_w))" L="tcleval($trimdac(msw_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -390 0 0 {name=MPI0 W="tcleval($trimdac(mpinv_w))" L="tcleval($trimdac(mpinv_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -270 0 0 {name=MNI0 W="tcleval($trimdac(mninv_w))" L="tcleval($trimdac(mninv_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -640 0 0 {name=MU1 W="tcleval($trimdac(mu1_w))" L="tcleval($trimdac(mu1_l))" nf="tcleval($trimdac(mu1_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -500 0 0 {name=MC1 W="tcleval($trimdac(mc1_w))" L="tcleval($trimdac(mc1_l))" nf="tcleval($trimdac(mc1_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 -330 0 0 {name=MSN1 W="tcleval($trimdac(msw_w))" L="tcleval($trimdac(msw_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -330 0 1 {name=MSP1 W="tcleval($trimdac(msw_w))" L="tcleval($trimdac(msw_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -390 0 0 {name=MPI1 W="tcleval($trimdac(mpinv_w))" L="tcleval($trimdac(mpinv_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -270 0 0 {name=MNI1 W="tcleval($trimdac(mninv_w))" L="tcleval($trimdac(mninv_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -640 0 0 {name=MU2 W="tcleval($trimdac(mu2_w))" L="tcleval($trimdac(mu2_l))" nf="tcleval($trimdac(mu2_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -500 0 0 {name=MC2 W="tcleval($trimdac(mc2_w))" L="tcleval($trimdac(mc2_l))" nf="tcleval($trimdac(mc2_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -330 0 0 {name=MSN2 W="tcleval($trimdac(msw_w))" L="tcleval($trimdac(msw_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -330 0 1 {name=MSP2 W="tcleval($trimdac(msw_w))" L="tcleval($trimdac(msw_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -390 0 0 {name=MPI2 W="tcleval($trimdac(mpinv_w))" L="tcleval($trimdac(mpinv_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -270 0 0 {name=MNI2 W="tcleval($trimdac(mninv_w))" L="tcleval($trimdac(mninv_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -640 0 0 {name=MU3 W="tcleval($trimdac(mu3_w))" L="tcleval($trimdac(mu3_l))" nf="tcleval($trimdac(mu3_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -500 0 0 {name=MC3 W="tcleval($trimdac(mc3_w))" L="tcleval($trimdac(mc3_l))" nf="tcleval($trimdac(mc3_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -330 0 0 {name=MSN3 W="tcleval($trimdac(msw_w))" L="tcleval($trimdac(msw_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -330 0 1 {name=MSP3 W="tcleval($trimdac(msw_w))" L="tcleval($trimdac(msw_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -390 0 0 {name=MPI3 W="tcleval($trimdac(mpinv_w))" L="tcleval($trimdac(mpinv_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -270 0 0 {name=MNI3 W="tcleval($trimdac(mninv_w))" L="tcleval($trimdac(mninv_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} -300 -760 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -100 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -580 0 1 {name=p3 lab=itrim}
C {devices/ipin.sym} 100 -330 0 0 {name=p4 lab=code0}
C {devices/ipin.sym} 740 -330 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} 1380 -330 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} 2020 -330 0 0 {name=p7 lab=code3}
C {devices/opin.sym} 2640 -200 0 0 {name=p8 lab=outp}
C {devices/opin.sym} 2640 -160 0 0 {name=p9 lab=outn}
C {devices/lab_wire.sym} 420 -600 3 0 {name=l1 lab=unit0}
C {devices/lab_pin.sym} 340 -640 0 0 {name=l2 lab=itrim}
C {devices/lab_pin.sym} 340 -500 0 0 {name=l3 lab=vss}
C {devices/lab_wire.sym} 420 -460 3 0 {name=l4 lab=steer0}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l5 lab=code0}
C {devices/lab_wire.sym} 270 -330 0 0 {name=l6 lab=ncode0}
C {devices/lab_wire.sym} 1060 -600 3 0 {name=l7 lab=unit1}
C {devices/lab_pin.sym} 980 -640 0 0 {name=l8 lab=itrim}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l9 lab=vss}
C {devices/lab_wire.sym} 1060 -460 3 0 {name=l10 lab=steer1}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=l11 lab=code1}
C {devices/lab_wire.sym} 910 -330 0 0 {name=l12 lab=ncode1}
C {devices/lab_wire.sym} 1700 -600 3 0 {name=l13 lab=unit2}
C {devices/lab_pin.sym} 1620 -640 0 0 {name=l14 lab=itrim}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l15 lab=vss}
C {devices/lab_wire.sym} 1700 -460 3 0 {name=l16 lab=steer2}
C {devices/lab_pin.sym} 1880 -330 0 1 {name=l17 lab=code2}
C {devices/lab_wire.sym} 1550 -330 0 0 {name=l18 lab=ncode2}
C {devices/lab_wire.sym} 2340 -600 3 0 {name=l19 lab=unit3}
C {devices/lab_pin.sym} 2260 -640 0 0 {name=l20 lab=itrim}
C {devices/lab_pin.sym} 2260 -500 0 0 {name=l21 lab=vss}
C {devices/lab_wire.sym} 2340 -460 3 0 {name=l22 lab=steer3}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l23 lab=code3}
C {devices/lab_wire.sym} 2190 -330 0 0 {name=l24 lab=ncode3}
N -300 -760 2440 -760 {}
N -300 -100 2340 -100 {}
N 520 -200 2640 -200 {}
N 320 -160 2640 -160 {}
N -100 -670 -100 -760 {}
N -100 -640 -140 -640 {}
N -140 -640 -140 -760 {}
N -100 -610 -100 -580 {}
N -60 -640 -20 -640 {}
N -20 -640 -20 -580 {}
N -20 -580 -100 -580 {}
N -300 -580 -100 -580 {}
N 420 -670 420 -760 {}
N 420 -610 420 -530 {}
N 420 -640 520 -640 {}
N 420 -500 520 -500 {}
N 520 -500 520 -760 {}
N 380 -640 340 -640 {}
N 380 -500 340 -500 {}
N 420 -470 420 -400 {}
N 320 -400 520 -400 {}
N 320 -400 320 -360 {}
N 520 -400 520 -360 {}
N 320 -330 520 -330 {}
N 420 -330 420 -100 {}
N 320 -300 320 -160 {}
N 520 -300 520 -200 {}
N 560 -330 600 -330 {}
N 160 -390 160 -270 {}
N 100 -330 160 -330 {}
N 200 -420 200 -760 {}
N 200 -390 220 -390 {}
N 220 -390 220 -420 {}
N 220 -420 200 -420 {}
N 200 -360 200 -300 {}
N 200 -330 280 -330 {}
N 200 -270 220 -270 {}
N 220 -270 220 -240 {}
N 220 -240 200 -240 {}
N 200 -240 200 -100 {}
N 1060 -670 1060 -760 {}
N 1060 -610 1060 -530 {}
N 1060 -640 1160 -640 {}
N 1060 -500 1160 -500 {}
N 1160 -500 1160 -760 {}
N 1020 -640 980 -640 {}
N 1020 -500 980 -500 {}
N 1060 -470 1060 -400 {}
N 960 -400 1160 -400 {}
N 960 -400 960 -360 {}
N 1160 -400 1160 -360 {}
N 960 -330 1160 -330 {}
N 1060 -330 1060 -100 {}
N 960 -300 960 -160 {}
N 1160 -300 1160 -200 {}
N 1200 -330 1240 -330 {}
N 800 -390 800 -270 {}
N 740 -330 800 -330 {}
N 840 -420 840 -760 {}
N 840 -390 860 -390 {}
N 860 -390 860 -420 {}
N 860 -420 840 -420 {}
N 840 -360 840 -300 {}
N 840 -330 920 -330 {}
N 840 -270 860 -270 {}
N 860 -270 860 -240 {}
N 860 -240 840 -240 {}
N 840 -240 840 -100 {}
N 1700 -670 1700 -760 {}
N 1700 -610 1700 -530 {}
N 1700 -640 1800 -640 {}
N 1700 -500 1800 -500 {}
N 1800 -500 1800 -760 {}
N 1660 -640 1620 -640 {}
N 1660 -500 1620 -500 {}
N 1700 -470 1700 -400 {}
N 1600 -400 1800 -400 {}
N 1600 -400 1600 -360 {}
N 1800 -400 1800 -360 {}
N 1600 -330 1800 -330 {}
N 1700 -330 1700 -100 {}
N 1600 -300 1600 -160 {}
N 1800 -300 1800 -200 {}
N 1840 -330 1880 -330 {}
N 1440 -390 1440 -270 {}
N 1380 -330 1440 -330 {}
N 1480 -420 1480 -760 {}
N 1480 -390 1500 -390 {}
N 1500 -390 1500 -420 {}
N 1500 -420 1480 -420 {}
N 1480 -360 1480 -300 {}
N 1480 -330 1560 -330 {}
N 1480 -270 1500 -270 {}
N 1500 -270 1500 -240 {}
N 1500 -240 1480 -240 {}
N 1480 -240 1480 -100 {}
N 2340 -670 2340 -760 {}
N 2340 -610 2340 -530 {}
N 2340 -640 2440 -640 {}
N 2340 -500 2440 -500 {}
N 2440 -500 2440 -760 {}
N 2300 -640 2260 -640 {}
N 2300 -500 2260 -500 {}
N 2340 -470 2340 -400 {}
N 2240 -400 2440 -400 {}
N 2240 -400 2240 -360 {}
N 2440 -400 2440 -360 {}
N 2240 -330 2440 -330 {}
N 2340 -330 2340 -100 {}
N 2240 -300 2240 -160 {}
N 2440 -300 2440 -200 {}
N 2480 -330 2520 -330 {}
N 2080 -390 2080 -270 {}
N 2020 -330 2080 -330 {}
N 2120 -420 2120 -760 {}
N 2120 -390 2140 -390 {}
N 2140 -390 2140 -420 {}
N 2140 -420 2120 -420 {}
N 2120 -360 2120 -300 {}
N 2120 -330 2200 -330 {}
N 2120 -270 2140 -270 {}
N 2140 -270 2140 -240 {}
N 2140 -240 2120 -240 {}
N 2120 -240 2120 -100 {}
