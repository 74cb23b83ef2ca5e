* codebias
* Top level: the code-setting core (codebias_core: beta-multiplier reference, long-L pfet mirror,
* MOSFET-only R-2R current divider of pfet_01v8_lvt pseudo-resistors, output-node regulating loop
* with a 5T OTA and its up-slew boost, code-0 park), the sink (nfet M0 with Miller Cc and Rz, four
* cascoded sink outputs with switches to their pins), and the cascode-bias loop that holds every
* mirror drain at NODE.

.subckt codebias VDD VSS C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3
xcore VDD VSS C0 C1 C2 C3 C4 C5 C6 TOP NODE VREF NGATE ZERO ZEROB CTAIL CTAIL RDRAIN codebias_core
xsink NODE NGATE VCASC ZERO ZEROB RDRAIN RCD VDD VSS OUT0 OUT1 OUT2 OUT3 codebias_sink
xcasc VDD VSS NODE VCASC CTAIL RDRAIN RCD codebias_casc

* wire estimates
* Only the wires between the sink and the cascode bias: the sink's own wiring, the output pins'
* stubs among it, comes with its extraction, and the core's with codebias_core.
cwire_vcasc VCASC VSS 100f
cwire_rdrain RDRAIN VSS 50f
.ends codebias
