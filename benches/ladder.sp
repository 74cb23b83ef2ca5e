codebias ladder: the ladder alone, fed by the real reference, mirror and drive, all 128 codes

* supply
vdd VDD 0 {vdd}

* feed as in the generator
.include $ROOT/cells/codebias_ref.spice
.include $ROOT/cells/codebias_mirror.spice
.include $ROOT/cells/codebias_level.spice
.include $ROOT/cells/codebias_drive.spice
* The tails are held near their levels in the generator, which no code moves.
xref VDD 0 PB codebias_ref
xmir VDD PB TOP ITAIL ILEVEL CTAIL codebias_mirror
xlev ILEVEL VREF 0 codebias_level
vtail ITAIL 0 0.9
vctail CTAIL 0 0.9

* code pins swept through every code
.include $ROOT/benches/code_sweep.inc
xdrv VDD 0 C0 C1 C2 C3 C4 C5 C6 GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D ZERO ZEROB codebias_drive

* ladder, gate at VSS, well at VDD, both pseudo-grounds through meters
xlad TOP NODE DUMP 0 VDD GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D codebias_ladder
vdump DUMP 0 0
vnode NODE NODEX 0
enode NODEX 0 VREF 0 0

* The weights are read to a few ppm of TOP, well under the default tolerance.
.option reltol=1e-6 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
save v(CODE) i(vnode) i(vdump) v(TOP) v(VREF)

* NODE at DUMP's level: every arm sees equal ends, so the split is the bits' own
echo "ladder: 128 codes with NODE at 0 V"
dc vcode 0 127 1
let code = v(CODE)
let inode_zero = i(vnode)
let idump_zero = i(vdump)

* NODE at VREF, as the loop holds it
echo "ladder: 128 codes with NODE at VREF"
alter enode gain = 1
dc vcode 0 127 1
let inode_vref = i(vnode)
let idump_vref = i(vdump)
let vtop = v(TOP)
let vref = v(VREF)

* the first sweep's vectors stay in its own plot, dc1
wrdata ladder_points.txt dc1.code dc1.inode_zero dc1.idump_zero inode_vref idump_vref vtop vref
echo "ladder: codes 0 to 127 done"
.endc
.end
