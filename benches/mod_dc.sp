* mod_dc: the whole modulator at +10 mV DC, input common mode 0 V: the bitstream mean (ideal 0.4)
* and the supply current. Transistors everywhere; the mean is product code in python/meret/mean.py.
.param vin_d=10m vcm=0 test=0
.include mod_bench.spice
.end
