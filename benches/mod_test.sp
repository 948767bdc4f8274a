* mod_test: the whole modulator in test mode (TEST high): the input pins stay on the shunt at 0 V
* but are switched out, and the loop converts the on-chip divider of VREF, whose ideal mean is 0.500.
.param vin_d=0 vcm=0 test=1
.include mod_bench.spice
.end
