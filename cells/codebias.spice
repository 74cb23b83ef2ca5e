* codebias
* Top level: beta-multiplier reference, long-L pfet mirror, MOSFET-only R-2R current divider of
* pfet_01v8_lvt pseudo-resistors, output-node regulating loop (5T OTA with an up-slew boost, nfet
* sink M0 with Miller Cc and Rz), four cascoded sink outputs with switches to their pins, the
* cascode-bias loop that holds every mirror drain at NODE, and the code-0 park. The ladder's gate
* and DUMP are at VSS, its well at VDD.

.subckt codebias VDD VSS C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3
xref VDD VSS PB codebias_ref
xmir VDD PB TOP ITAIL ILEVEL CTAIL ICMP IPARK codebias_mirror
xdrv VDD VSS C0 C1 C2 C3 C4 C5 C6 GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D ZERO ZEROB codebias_drive
xlad TOP NODE VSS VSS VDD GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D codebias_ladder
xlev ILEVEL VREF VSS codebias_level
xota VDD VSS NODE VREF NGATE ITAIL ICMP NODE CTAIL RDRAIN codebias_ota
xsink NODE NGATE VCASC ZERO ZEROB RDRAIN RCD VDD VSS OUT0 OUT1 OUT2 OUT3 codebias_sink
xcasc VDD VSS NODE VCASC CTAIL RDRAIN RCD codebias_casc
xpark IPARK NODE ZERO ZEROB VDD VSS codebias_park

* wire estimates
* Only the wires between blocks: the ladder's and the sink's own wiring, the output pins' stubs
* among it, come with their extraction.
cwire_top TOP VSS 50f
cwire_node NODE VSS 100f
cwire_ngate NGATE VSS 150f
cwire_vref VREF VSS 50f
cwire_vcasc VCASC VSS 100f
cwire_rdrain RDRAIN VSS 50f
.ends codebias
