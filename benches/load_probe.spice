* Copies of the array and the dummy switches, ramped to measure the reference load as built
.subckt load_probe
vsupply high 0 {vdd}

* every group off, every group on, and the dummy switches
vempty empty 0 pwl(0 0 10u {vdd})
xempty empty 0 0 0 0 0 high 0 cap_array
vfull full 0 pwl(0 0 10u {vdd})
xfull full high high high high high high 0 cap_array
vdummy dummy 0 pwl(0 0 10u {vdd})
xdummy dummy high 0 cap_dummy
.ends load_probe
