* The cells of bench match
* codebias_ota
.subckt codebias_ota VDD VSS
.ends
