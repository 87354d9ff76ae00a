* One-point check of the gm/ID tables: a direct operating point, two AC drives and a noise run at the
* bias the test names, loaded through the kit's own .lib card (the tables include its files one by one).
.lib "{lib}" tt
.temp 27

* nfet_01v8, L 0.5 um, one 1 um finger: VGS 0.7 V, VDS 0.9 V, VSB 0.3 V
vgn gn 0 0.7 ac 1
vdn dn 0 0.9
vbn bn 0 -0.3
xn dn gn 0 bn sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* the same nfet half a VGS step off the table's grid: 0.7125 V
vgm gm 0 0.7125
vdm dm 0 0.9
vbm bm 0 -0.3
xm dm gm 0 bm sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* the same nfet with the AC drive on its drain, and once more sensed for its noise
vgn2 gn2 0 0.7
vdn2 dn2 0 0.9 ac 1
vbn2 bn2 0 -0.3
xn2 dn2 gn2 0 bn2 sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* pfet_01v8, L 0.5 um, one 1 um finger: |VGS| 0.9 V, |VDS| 0.9 V, |VSB| 0.3 V
vgp gp 0 -0.9 ac 1
vdp dp 0 -0.9
vbp bp 0 0.3
xp dp gp 0 bp sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

vgp2 gp2 0 -0.9
vdp2 dp2 0 -0.9 ac 1
vbp2 bp2 0 0.3
xp2 dp2 gp2 0 bp2 sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* nfet at VGS 0.9 V, VDS 0.9 V, VSB 0: its drain current sensed into a 1 V/A output for the noise run
vgs gs 0 0.9
vds ds 0 0.9
vss ds dsense 0
xs dsense gs 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
hs sense 0 vss 1
vin in 0 dc 0 ac 1
rin in 0 1

.control
set sqrnoise
op
let id_n = -i(vdn)
let gm_n = @m.xn.msky130_fd_pr__nfet_01v8[gm]
let id_m = -i(vdm)
let gm_m = @m.xm.msky130_fd_pr__nfet_01v8[gm]
let id_p = i(vdp)
let gm_p = @m.xp.msky130_fd_pr__pfet_01v8[gm]
let overlap_n = @m.xn.msky130_fd_pr__nfet_01v8[cgso] + @m.xn.msky130_fd_pr__nfet_01v8[cgdo] + @m.xn.msky130_fd_pr__nfet_01v8[cgbo]
let id_s = -i(vds)
let gm_s = @m.xs.msky130_fd_pr__nfet_01v8[gm]
print id_n gm_n id_m gm_m id_p gm_p id_s gm_s overlap_n
ac lin 1 1e6 1e6
let cgg_n = -imag(i(vgn)) / (2 * pi * 1e6)
let cdd_n = -imag(i(vdn2)) / (2 * pi * 1e6)
let cgg_p = -imag(i(vgp)) / (2 * pi * 1e6)
let cdd_p = -imag(i(vdp2)) / (2 * pi * 1e6)
print cgg_n cdd_n cgg_p cdd_p
noise v(sense) vin lin 1 1 1 1
print onoise.m.xs.msky130_fd_pr__nfet_01v8.id onoise.m.xs.msky130_fd_pr__nfet_01v8.1overf
.endc
.end
