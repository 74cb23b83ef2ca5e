* codebias_casc
* Cascode bias: a replica of one output branch (mirror on NGATE under a cascode, an eighth of its
* size at the same current density, cascode drain at VDD) and a 5T OTA with a pfet_01v8 input pair
* and nfet_01v8 mirror load, which holds the replica's mirror drain at NODE by driving VCASC, the
* gate of every cascode. The replica drain (RDRAIN) and the OTA input (SENSE) are separate ports,
* tied together at the top level, so the loop bench can break the loop between them.

.subckt codebias_casc VDD VSS NGATE NODE VCASC ITAIL RDRAIN SENSE
* replica mirror
* 20/8 um is the output mirror's 160/8 over eight, so it runs at the outputs' density and takes
* 2.5 uA at full scale
xrm RDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* replica cascode
* 5/2 um is the output cascode's 40/2 over eight, so its V_GS is the outputs'
xrc VDD VCASC RDRAIN VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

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
