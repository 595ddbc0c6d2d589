* Photodiode cell and storage capacitor that feed the readout
.subckt solar_cell rail gnd params: voc=0.5 iph=2u rsh=20meg rs=2k rise=10u
* Light comes on over the first microseconds, so the run starts from a dark, all-zero state.
iphoto gnd junction pwl(0 0 {rise} {iph})
* The junction area follows voc and temp, so that the open-circuit voltage is voc at every corner.
djunction junction gnd photodiode area = {(iph - voc/rsh) / (1e-15 * (exp(voc / (1.2 * 8.617333e-5 * (temper + 273.15))) - 1))}
.model photodiode d (is=1e-15 n=1.2 xti=0 eg=0.01 cjo=0.25p)
rshunt junction gnd {rsh}
rseries junction rail {rs}
cstore rail gnd 250p
.ends solar_cell
