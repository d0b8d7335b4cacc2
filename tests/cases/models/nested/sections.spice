* parameters by section; only the called section is loaded
.lib typical
.include "params/typical.spice"
.endl typical

.lib fast
.include "params/fast.spice"
.endl fast
