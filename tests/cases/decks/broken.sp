* Bench whose include is missing
.include nowhere.spice
.end
