* Model sections for the kit reader tests

.lib tt
.param corner_factor=1
.include "nested/missing.spice"
.endl tt

.lib odd
.param corner_factor=1
.option scale=1e-6
.endl odd

.lib open
.param corner_factor=1
