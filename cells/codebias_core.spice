* codebias_core
* The code-setting core shared by codebias and codebias_na: beta-multiplier reference, long-L pfet
* mirror, the drive logic, the MOSFET-only R-2R current divider of pfet_01v8_lvt pseudo-resistors,
* the flat NODE level, the output-node regulating 5T OTA with its up-slew boost and clamp, and the
* code-0 park. The loop closes through the sink M0 outside this cell: NGATE drives M0, whose drain
* is NODE. The ladder's gate and DUMP are at VSS, its well at VDD.
* CTAIL is the mirror's tail for the top cell's second loop (the cascode bias in codebias, the VGN
* loop in codebias_na). CBOOST is the OTA's boost output for that loop's tail and RPULL its
* pull-down for that loop's sensed node at power-up; a top cell that wants neither ties CBOOST to
* VDD and RPULL to VSS.

.subckt codebias_core VDD VSS C0 C1 C2 C3 C4 C5 C6 TOP NODE VREF NGATE ZERO ZEROB CTAIL CBOOST RPULL
xref VDD VSS PB codebias_ref
xmir VDD PB TOP ITAIL ILEVEL CTAIL ICMP IPARK codebias_mirror
xdrv VDD VSS C0 C1 C2 C3 C4 C5 C6 GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D ZERO ZEROB codebias_drive
xlad TOP NODE VSS VSS VDD GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D codebias_ladder
xlev ILEVEL VREF VSS codebias_level
xota VDD VSS NODE VREF NGATE ITAIL ICMP NODE CBOOST RPULL codebias_ota
xpark IPARK NODE ZERO ZEROB VDD VSS codebias_park

* wire estimates
* Only the wires between the core's blocks: the ladder's own wiring comes with its extraction, and
* each top cell adds the wires of its own output cell.
cwire_top TOP VSS 50f
cwire_node NODE VSS 100f
cwire_ngate NGATE VSS 150f
cwire_vref VREF VSS 50f
.ends codebias_core

