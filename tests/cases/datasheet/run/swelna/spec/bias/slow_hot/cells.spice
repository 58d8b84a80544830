* The cells of bench bias
* bias_trim
.subckt bias_trim iref trim0 trim1 trim2 ibias1 ibias2 vcc gnd sleep
.ends
