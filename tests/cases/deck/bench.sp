Test bench with nested includes

.include sub/view.spice
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
r1 a 0 1k
.control
run
.endc
.end
