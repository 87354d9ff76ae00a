v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test input: xschem/csa.sch as committed before issue 8, a grid of devices with a label on every pin
and no wire. tests/test_schematics.py must find the nets that only labels join.} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W="tcleval($csa(mn1_w))" L="tcleval($csa(mn1_l))" nf="tcleval($csa(mn1_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MN1_D lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MN1_G lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MN1_S lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MN1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN2 W="tcleval($csa(mn2_w))" L="tcleval($csa(mn2_l))" nf="tcleval($csa(mn2_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l_MN2_D lab=out}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MN2_G lab=vcn}
C {devices/lab_pin.sym} 280 30 0 1 {name=l_MN2_S lab=n1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l_MN2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP2 W="tcleval($csa(mp2_w))" L="tcleval($csa(mp2_l))" nf="tcleval($csa(mp2_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_MP2_D lab=out}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MP2_G lab=vcp}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_MP2_S lab=p1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_MP2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP1 W="tcleval($csa(mp1_w))" L="tcleval($csa(mp1_l))" nf="tcleval($csa(mp1_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l_MP1_D lab=p1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MP1_G lab=inp}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l_MP1_S lab=vdd}
C {devices/lab_pin.sym} 800 0 0 1 {name=l_MP1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPREF W="tcleval($csa(mpref_w))" L="tcleval($csa(mpref_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l_MPREF_D lab=iref}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MPREF_G lab=iref}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l_MPREF_S lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l_MPREF_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MPR W="tcleval($csa(mpr_w))" L="tcleval($csa(mpr_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l_MPR_D lab=inp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l_MPR_G lab=vgr}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l_MPR_S lab=iref}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l_MPR_B lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MPD W="tcleval($csa(mpd_w))" L="tcleval($csa(mpd_l))" nf="tcleval($csa(mpd_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l_MPD_D lab=vgr}
C {devices/lab_pin.sym} -20 220 0 0 {name=l_MPD_G lab=vgr}
C {devices/lab_pin.sym} 20 190 0 1 {name=l_MPD_S lab=iref}
C {devices/lab_pin.sym} 20 220 0 1 {name=l_MPD_B lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MND W="tcleval($csa(mnd_w))" L="tcleval($csa(mnd_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 1 {name=l_MND_D lab=vgr}
C {devices/lab_pin.sym} 240 220 0 0 {name=l_MND_G lab=vcn}
C {devices/lab_pin.sym} 280 250 0 1 {name=l_MND_S lab=vss}
C {devices/lab_pin.sym} 280 220 0 1 {name=l_MND_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MPA W="tcleval($csa(mpa_w))" L="tcleval($csa(mpa_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 1 {name=l_MPA_D lab=vcn}
C {devices/lab_pin.sym} 500 220 0 0 {name=l_MPA_G lab=iref}
C {devices/lab_pin.sym} 540 190 0 1 {name=l_MPA_S lab=vdd}
C {devices/lab_pin.sym} 540 220 0 1 {name=l_MPA_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MNCN W="tcleval($csa(mncn_w))" L="tcleval($csa(mncn_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 1 {name=l_MNCN_D lab=vcn}
C {devices/lab_pin.sym} 760 220 0 0 {name=l_MNCN_G lab=vcn}
C {devices/lab_pin.sym} 800 250 0 1 {name=l_MNCN_S lab=vss}
C {devices/lab_pin.sym} 800 220 0 1 {name=l_MNCN_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MNB W="tcleval($csa(mnb_w))" L="tcleval($csa(mnb_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l_MNB_D lab=vcp}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l_MNB_G lab=vcn}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l_MNB_S lab=vss}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l_MNB_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MPCP W="tcleval($csa(mpcp_w))" L="tcleval($csa(mpcp_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l_MPCP_D lab=vcp}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l_MPCP_G lab=vcp}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l_MPCP_S lab=vdd}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l_MPCP_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPX W="tcleval($csa(mpx_w))" L="tcleval($csa(mpx_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l_MPX_D lab=kx}
C {devices/lab_pin.sym} -20 440 0 0 {name=l_MPX_G lab=iref}
C {devices/lab_pin.sym} 20 410 0 1 {name=l_MPX_S lab=vdd}
C {devices/lab_pin.sym} 20 440 0 1 {name=l_MPX_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MNX W="tcleval($csa(mnx_w))" L="tcleval($csa(mnx_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 1 {name=l_MNX_D lab=kx}
C {devices/lab_pin.sym} 240 440 0 0 {name=l_MNX_G lab=kx}
C {devices/lab_pin.sym} 280 470 0 1 {name=l_MNX_S lab=vss}
C {devices/lab_pin.sym} 280 440 0 1 {name=l_MNX_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=MNKT W="tcleval($csa(mnkt_w))" L="tcleval($csa(mnkt_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l_MNKT_D lab=kt}
C {devices/lab_pin.sym} 500 440 0 0 {name=l_MNKT_G lab=kx}
C {devices/lab_pin.sym} 540 470 0 1 {name=l_MNKT_S lab=vss}
C {devices/lab_pin.sym} 540 440 0 1 {name=l_MNKT_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 440 0 0 {name=MNK1 W="tcleval($csa(mnk_w))" L="tcleval($csa(mnk_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 1 {name=l_MNK1_D lab=km}
C {devices/lab_pin.sym} 760 440 0 0 {name=l_MNK1_G lab=out}
C {devices/lab_pin.sym} 800 470 0 1 {name=l_MNK1_S lab=kt}
C {devices/lab_pin.sym} 800 440 0 1 {name=l_MNK1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 440 0 0 {name=MNK2 W="tcleval($csa(mnk_w))" L="tcleval($csa(mnk_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l_MNK2_D lab=in}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l_MNK2_G lab=vbl}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l_MNK2_S lab=kt}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l_MNK2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 0 0 {name=MPK3 W="tcleval($csa(mpk_w))" L="tcleval($csa(mpk_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l_MPK3_D lab=km}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l_MPK3_G lab=km}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l_MPK3_S lab=vdd}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l_MPK3_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPK4 W="tcleval($csa(mpk_w))" L="tcleval($csa(mpk_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l_MPK4_D lab=in}
C {devices/lab_pin.sym} -20 660 0 0 {name=l_MPK4_G lab=km}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_MPK4_S lab=vdd}
C {devices/lab_pin.sym} 20 660 0 1 {name=l_MPK4_B lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 660 0 0 {name=CF W="tcleval($csa(cf_w))" L="tcleval($csa(cf_l))" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 260 630 0 0 {name=l_CF_c0 lab=in}
C {devices/lab_pin.sym} 260 690 0 0 {name=l_CF_c1 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 660 0 0 {name=CC W="tcleval($csa(cc_w))" L="tcleval($csa(cc_l))" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 630 0 0 {name=l_CC_c0 lab=in}
C {devices/lab_pin.sym} 520 690 0 0 {name=l_CC_c1 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 660 0 0 {name=COUT W="tcleval($csa(cout_w))" L="tcleval($csa(cout_l))" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 780 630 0 0 {name=l_COUT_c0 lab=out}
C {devices/lab_pin.sym} 780 690 0 0 {name=l_COUT_c1 lab=vss}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=iref}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=vbl}
