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
xdrv VDD 0 C0 C1 C2 C3 C4 C5 C6 GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D codebias_drive

* ladder with DUMP and VG at VSS, well at VDD
xlad TOP NODE 0 0 VDD GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D codebias_ladder

* NODE held at VREF, as the loop holds it, through a meter
vnode NODE NODEX 0
enode NODEX 0 VREF 0 1

.control
set num_threads=1
set wr_singlescale
save v(CODE) i(vnode) v(TOP) v(VREF)
echo "ladder: 128 codes, one DC sweep"
dc vcode 0 127 1
let code = v(CODE)
let inode = i(vnode)
let vtop = v(TOP)
let vref = v(VREF)
wrdata ladder_points.txt code inode vtop vref
echo "ladder: codes 0 to 127 done"
.endc
.end
