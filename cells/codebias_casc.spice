* codebias_casc
* Cascode bias: a replica of one output branch (one mirror unit on NGATE under one cascode unit,
* the cascode at 1.25 times the outputs' density, cascode drain at VDD) and a 5T OTA with a pfet_01v8 input pair
* and nfet_01v8 mirror load, which holds the replica's mirror drain at NODE by driving VCASC, the
* gate of every cascode. The replica drain (RDRAIN) and the OTA input (SENSE) are separate ports,
* tied together at the top level, so the loop bench can break the loop between them.

.subckt codebias_casc VDD VSS NGATE NODE VCASC ITAIL RDRAIN SENSE
* replica mirror
* one 20/8 um unit, where M0 and each output mirror have eight, so it takes an eighth of the
* output current, 2.5 uA at full scale
xrm RDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* replica cascode
* one 4/2 um unit, where each output cascode has ten: at an eighth of the current it runs at 1.25
* times the outputs' density, so at the same VCASC each output cascode's source, the mirror drain,
* sits n UT ln 1.25 (6 to 10 mV from -40 to 125 C in weak inversion) above the replica's drain,
* which the OTA holds at NODE. With equal units the drains sat 5.3 to 6.9 mV below NODE: the
* cascodes' drain-induced shift (the replica's drain is at VDD, the outputs' near 0.85 V) and the
* OTA's finite gain. The ratio is set by unit counts, so the kit's width effects do not enter.
xrc VDD VCASC RDRAIN VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073

* input pair, well at VDD
* INP (NODE) drives the load's diode side, so VCASC falls as RDRAIN rises. The well at VDD
* raises the pair's V_SG, which keeps the output device saturated with VCASC near 0.9 V at full
* scale and ss_cold. Its offset only moves the mirror drains, which shifts the output ratio by about
* 0.012% a mV, so 40 um2 a device is enough.
xp1 dx NODE ITAIL VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xp2 VCASC SENSE ITAIL VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* mirror load
* long L for gain, as in the main OTA
xn1 dx dx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
xn2 VCASC dx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073

* VCASC capacitor, about 1.8 pF
* sets the loop's dominant pole, so it crosses well below the replica drain's pole at code 1
xcv VCASC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends codebias_casc
