Test bench with an include that is not there

.include sub/absent.spice
.end
