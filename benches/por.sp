* Power-on reset: release and fall voltages on a 100 us rail ramp
.param vdd=0.5

* rail ramp behind the solar cell's series resistance and storage capacitor
vramp source 0 pwl(0 0 100u {vdd} 200u {vdd} 2.2m 0)
rseries source rail 2k
cstore rail 0 250p

vsense rail por_vdd 0
xdut por_vdd 0 vdd_ok por

* reset pins of the core's flip-flops
xload0 q0 qn0 0 0 vdd_ok rail 0 sg13g2_dfrbp_1
xload1 q1 qn1 0 0 vdd_ok rail 0 sg13g2_dfrbp_1
xload2 q2 qn2 0 0 vdd_ok rail 0 sg13g2_dfrbp_1
xload3 q3 qn3 0 0 vdd_ok rail 0 sg13g2_dfrbp_1
xload4 q4 qn4 0 0 vdd_ok rail 0 sg13g2_dfrbp_1
xload5 q5 qn5 0 0 vdd_ok rail 0 sg13g2_dfrbp_1
xload6 q6 qn6 0 0 vdd_ok rail 0 sg13g2_dfrbp_1
xload7 q7 qn7 0 0 vdd_ok rail 0 sg13g2_dfrbp_1
xload8 q8 qn8 0 0 vdd_ok rail 0 sg13g2_dfrbp_1
xload9 q9 qn9 0 0 vdd_ok rail 0 sg13g2_dfrbp_1

.control
save v(rail) v(vdd_ok) i(vsense)
tran 0.5u 2.2m

* Below 0.1 V no logic is defined, so the crossing is only looked for above it.
* An output already high at 0.1 V reads as a release at 0.1 V.
let above = v(rail) gt 0.1
let margin = (v(vdd_ok) - 0.5 * v(rail)) * above - 0.01 * (1 - above)
meas tran t_release when margin=0 rise=1
meas tran release_v find v(rail) at=t_release
meas tran t_fall when margin=0 fall=1 from=200u
meas tran fall_v find v(rail) at=t_fall
let hysteresis_mv = 1000 * (release_v - fall_v)
print hysteresis_mv
meas tran supply_a avg i(vsense) from=150u to=200u
let current_na = 1e9 * supply_a
print current_na
.endc
.end
