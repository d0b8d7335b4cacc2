* A model library laid out as the kit's combined tree, whose corner files load one device of their own
.lib tt
.param mc_mm_switch=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.include corners/tt.spice
.include corners/tt/specialized_cells.spice
.endl tt

.lib ss
.param mc_mm_switch=0
.include continuous/parameters_fet_ss.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.include corners/ss.spice
.include corners/ss/specialized_cells.spice
.endl ss

* no corner file
.lib mc
.param mc_mm_switch=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.endl mc
