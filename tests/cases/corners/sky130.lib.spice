* Two corners in the layout of the kit's combined library

* Typical corner (tt)
.lib tt
.param mc_mm_switch=0
.include tt.spice
.endl tt

* Slow-slow corner (ss)
.lib ss
.param mc_mm_switch=0
.include ss.spice
.endl ss
