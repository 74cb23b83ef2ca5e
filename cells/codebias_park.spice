* codebias_park
* Code-0 park: a pfet_01v8 steering pair sends the park current (about one LSB, from the mirror) into
* NODE at code 0 and to VSS at every other code, so at code 0 the loop holds M0 and the mirrors near
* their code-1 current while the output switches keep it off the pins.

.subckt codebias_park IPARK NODE ZERO ZEROB VDD VSS
* to NODE at code 0
xsn NODE ZEROB IPARK VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* to VSS otherwise
xsd VSS ZERO IPARK VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends codebias_park
