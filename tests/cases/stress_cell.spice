stress scan case
.subckt cell A B C D
xn A B C D sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
xp C B A E sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xd D E sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=4
xc A inner sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr inner D D sky130_fd_pr__res_xhigh_po w=0.35 l=1
.ends cell
xdut a b c 0 cell
.end
