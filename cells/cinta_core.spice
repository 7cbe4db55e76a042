* CINTA pixel channel
.include cinta_ota.spice
.include cinta_divider.spice
.include cinta_injector.spice
.include cinta_comparator.spice
.include cinta_bias.spice
.include cinta_load.spice

.subckt cinta_core vdd vss vref in out vcm ref_lo ref_hi inj_lo inj_hi
+ rst gsw inj caz cclk trim4 trim3 trim2 trim1 trim0 cmp bias_ok boost
Xota vdd vss vref in out nbias cinta_ota
Xdivider vdd vss vref in x out rst gsw trim4 trim3 trim2 trim1 trim0 cinta_divider
Xinjector vdd vss in inj inj_lo inj_hi cinta_injector
Xcomparator vdd vss out ref_lo ref_hi vcm caz inj cclk cmp cinta_comparator
Xbias vdd vss nbias bias_ok cinta_bias
Xload vdd vss out boost cinta_load
.ends cinta_core
