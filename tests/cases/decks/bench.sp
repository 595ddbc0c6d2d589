* Bench with one level of include
.include parts.spice
.param vdd=0.5
.param cs_value=3.5p
.param step=1n
csensor sensor 0 {cs_value}
.end
