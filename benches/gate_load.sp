codebias gate_load: small-signal capacitance of one copy's switch gate nets, the load on their drivers

* The ladder alone, fed 20 uA at TOP, NODE held at 0.18 V, DUMP and VG at VSS, well at VDD.
* Each gate net sits at its static level and carries 1 V of AC at 10 kHz; its capacitance is
* Im(I)/(2 pi f). A 5-gate net of a whole copy (GO6A, GD6A) is read on and off: at code 64 GO6A is
* on (0 V) and GD6A off (VDD); a second run at code 0 swaps them.
vdd VDD 0 {vdd}
itop VDD TOP 20u
vnode NODE 0 0.18

* gate nets: copy 6a's two nets carry the AC source, the rest are plain levels
vgo6a GO6A 0 dc 0 ac 0
vgd6a GD6A 0 dc {vdd} ac 0
vgo6b GO6B 0 0
vgo6c GO6C 0 0
vgo6d GO6D 0 0
vgd6b GD6B 0 {vdd}
vgd6c GD6C 0 {vdd}
vgd6d GD6D 0 {vdd}
* the lower copies at code 0 throughout: GO off (VDD), GD on (0 V)
vgo5a GO5A 0 {vdd}
vgo5b GO5B 0 {vdd}
vgo4 GO4 0 {vdd}
vgo3 GO3 0 {vdd}
vgo2 GO2 0 {vdd}
vgo1 GO1 0 {vdd}
vgo0 GO0 0 {vdd}
vgd5a GD5A 0 0
vgd5b GD5B 0 0
vgd4 GD4 0 0
vgd3 GD3 0 0
vgd2 GD2 0 0
vgd1 GD1 0 0
vgd0 GD0 0 0

xlad TOP NODE 0 0 VDD GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D codebias_ladder

.control
set num_threads=1
let vhi = @vdd[dc]
let f = 10k
echo "gate_load: copy 6a's GO and GD nets at code 64, then at code 0"
* code 64: GO6A on, GD6A off
alter vgo6a ac = 1
ac lin 1 10k 10k
let go_on_pf = abs(imag(i(vgo6a)))/(2*pi*f)*1e12
alter vgo6a ac = 0
alter vgd6a ac = 1
ac lin 1 10k 10k
let gd_off_pf = abs(imag(i(vgd6a)))/(2*pi*f)*1e12
alter vgd6a ac = 0
* code 0: GO6A off, GD6A on (the other copies at 6 stay as at code 64; they do not touch these nets)
alter vgo6a dc = vhi
alter vgd6a dc = 0
alter vgo6a ac = 1
ac lin 1 10k 10k
let go_off_pf = abs(imag(i(vgo6a)))/(2*pi*f)*1e12
alter vgo6a ac = 0
alter vgd6a ac = 1
ac lin 1 10k 10k
let gd_on_pf = abs(imag(i(vgd6a)))/(2*pi*f)*1e12
echo "go_on_pf = $&ac1.go_on_pf"
echo "gd_off_pf = $&ac2.gd_off_pf"
echo "go_off_pf = $&ac3.go_off_pf"
echo "gd_on_pf = $&gd_on_pf"
* the four runs are the plots ac1 to ac4
let c_max_pf = ac1.go_on_pf
if ac2.gd_off_pf > c_max_pf
  let c_max_pf = ac2.gd_off_pf
end
if ac3.go_off_pf > c_max_pf
  let c_max_pf = ac3.go_off_pf
end
if gd_on_pf > c_max_pf
  let c_max_pf = gd_on_pf
end
echo "c_max_pf = $&c_max_pf"
.endc
.end
