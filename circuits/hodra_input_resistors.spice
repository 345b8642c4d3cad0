* Hodra input resistors

.subckt hodra_input_resistors xp xn vgp vgn vss

* positive leg
* Each 4 MOhm leg is eight 500 kOhm strips, because the model lumps its poly capacitance at the
* ends and only a split leg shows the distributed delay. The narrowest width keeps that
* capacitance small.
xrp0 xp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp1 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp2 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp3 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp4 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp5 rp5 rp6 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp6 rp6 rp7 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrp7 rp7 vgp vss sky130_fd_pr__res_high_po w=0.35 l=501.6

* negative leg
xrn0 xn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn1 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn2 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn3 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn4 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn5 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn6 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrn7 rn7 vgn vss sky130_fd_pr__res_high_po w=0.35 l=501.6

* end dummies
* Full-length strips, so the outer strips of both legs see the same neighbours.
xrd0 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xrd1 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=501.6

.ends hodra_input_resistors
