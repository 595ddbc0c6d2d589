* Current-starved ring oscillator with the Schmitt stage inside the loop
.subckt cco vdd vss load run clk

* stage A, frozen while run is low
xrun_n run_n run vdd vss sg13g2_inv_1
xa nc run run_n load vdd vss load_stage

* stages B and C
xb load nb vdd vss schmitt
xc nb nc vdd vss starved_inv

* The counter clock rises when stage A starts to charge, with the loaded node at the lower
* threshold. A ring frozen there leaves every floating bottom plate of the array at or above
* ground while it runs, where the off switches do not conduct.
xclk clk nc vdd vss sg13g2_inv_1
.ends cco
