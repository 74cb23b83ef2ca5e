* The cells of bench sweep
* codebias_ladder, extracted by Magic
.subckt codebias_ladder TOP NODE
.ends
* codebias_sink, extracted by Magic
.subckt codebias_sink NODE NGATE
.ends
* codebias_ota
.subckt codebias_ota VDD VSS
.ends
