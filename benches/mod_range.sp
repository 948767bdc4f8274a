* mod_range: the whole modulator at -20 mV DC (ideal mean -0.8), at the input common mode {vcm}
* (the row runs -50 mV and +50 mV).
.param vin_d=-20m vcm=0 test=0
.include mod_bench.spice
.end
