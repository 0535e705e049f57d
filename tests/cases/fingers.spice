* A small extraction written here for the tests of tools/merge_fingers.py: three fingers of
* one switch (one drawn the other way round), two fingers of another width, a capacitor.
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=22 as=4 ps=23 w=20 l=0.5
X1 S G D B sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=24 as=6 ps=25 w=20 l=0.5
X2 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=22 as=4 ps=23 w=20 l=0.5
X3 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=10 l=0.5
X4 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=10 l=0.5
X5 D S sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 D S 12.5f
.ends
