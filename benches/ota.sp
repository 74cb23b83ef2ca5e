codebias ota: the OTA's DC gain over its input range, at the output levels the loop needs

* supply
vdd VDD 0 {vdd}

* tail from the reference and mirror, TOP held near its level in the generator
xref VDD 0 PB codebias_ref
xmir VDD PB TOP ITAIL ILEVEL CTAIL ICMP IPARK codebias_mirror
xlev ILEVEL VREF 0 codebias_level
vtop TOP 0 1.05
vctail CTAIL 0 0.9
vpark IPARK 0 0.5

* the OTA driving the sinks, M0's drain held at NODE's level
xota VDD 0 INP INN NGATE ITAIL ICMP NODE CTAIL RDRAIN codebias_ota
xsink NODE NGATE VCASC 0 VDD RDRAIN VDD VDD 0 S0 S1 S2 S3 codebias_sink
vnode NODE 0 0.18
vcasc VCASC 0 0.9
vs0 S0 0 0.85
vs1 S1 0 0.85
vs2 S2 0 0.85
vs3 S3 0 0.85

* inputs: common level, and INN swept about it
vcm INP 0 0
vdiff INN INP 0

.control
set num_threads=1
set wr_singlescale

* M0's current tells the NGATE levels of codes 1 and 127, from TOP's current
echo "ota: inputs at 0 V"
alter vcm dc = 0
dc vdiff -20m 20m 20u
let out = v(NGATE)
let im0 = -i(vnode)
let itop = i(vtop)
wrdata ota_inputs_0.txt out im0 itop

echo "ota: inputs at 0.15 V"
alter vcm dc = 0.15
dc vdiff -20m 20m 20u
let out = v(NGATE)
let im0 = -i(vnode)
let itop = i(vtop)
wrdata ota_inputs_0p15.txt out im0 itop

echo "ota: inputs at 0.3 V"
alter vcm dc = 0.3
dc vdiff -20m 20m 20u
let out = v(NGATE)
let im0 = -i(vnode)
let itop = i(vtop)
wrdata ota_inputs_0p3.txt out im0 itop

echo "ota: done"
.endc
.end
