* ==================================================================
* devices.spice  thick-oxide device wrappers with junctions
* ==================================================================

* Drain and source areas follow the W*0.29 rule of the PDK symbols.
.subckt nhv d g s b w=0.42 l=0.5
xd d g s b sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends nhv

.subckt phv d g s b w=0.42 l=0.5
xd d g s b sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends phv
