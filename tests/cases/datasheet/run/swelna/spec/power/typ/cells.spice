* The cells of bench power
* lna_core, extracted by Magic
.subckt lna_core vcc gnd
.ends
* band_switch, extracted by Magic
.subckt band_switch sw ctl gnd
.ends
* band_driver
.subckt band_driver band drive vcc gnd
.ends
