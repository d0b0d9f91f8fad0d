* A model library with sections for the corner bench's reader

.lib fast
.param corner_factor=1
.include parts/fast.spice
.include "/absolute/shared.spice"
.endl fast

.lib bare
.param corner_factor=1
.endl bare

.lib nested
.include parts/nested.spice
.lib other.lib tt
.endl nested

.lib open
.include parts/open.spice
