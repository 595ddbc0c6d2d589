* Current-starved ring oscillator with the Schmitt stage inside the loop
.subckt cco vdd vss load run clk

* stage A, frozen while run is low
xrun_n run_n run vdd vss sg13g2_inv_1
xa nc run run_n load vdd vss load_stage

* stages B and C
xb load nb vdd vss schmitt
xc nb nc vdd vss starved_inv

* The counter clock rises when stage A starts to discharge, with the loaded node at the upper
* threshold. A ring frozen there leaves an array group that switches off with its bottom
* plate at the rail, so the plate then floats between the rail and the rail less the swing,
* where the off switch leaks only near the top of the swing.
xclk clk nc vdd vss sg13g2_buf_1
.ends cco
