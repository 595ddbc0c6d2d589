* tt vdd=0.4 cs_value=3.0p sample 0
.lib /models/cornerMOSlv.lib mos_tt
* .param ignored=1
.option seed=1 rshunt=1e12
.temp 27
.param vdd=0.4
.PARAM CS_Value=3.0p
