* runner: a two-section model library, shaped like the kit's sky130.lib.spice
.lib tt
.model dtt d is=1e-14
.endl tt

.lib ss
.model dtt d is=1e-15
.endl ss
