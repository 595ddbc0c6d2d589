.param cs_value = 2.5p
.param load=1p
rload a 0 1k
