* The nfet of the broken kit: its M card names a model that is never defined.
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
msky130_fd_pr__nfet_01v8 d g s b no_such_model l={l} w={w}
.ends
