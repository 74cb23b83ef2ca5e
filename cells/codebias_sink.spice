* codebias_sink
* nfet_01v8 sink M0 with its drain at NODE, Miller Cc (kit MIM) in series with Rz (res_high_po) from
* NODE to NGATE, and four mirrors of M0, each under an nfet_01v8 cascode biased at VCASC.

.subckt codebias_sink NODE NGATE VCASC VSS OUT0 OUT1 OUT2 OUT3
* loop sink
* 1,280 um2 for output matching; W/L 20 keeps it in moderate inversion, saturated at V_DS 0.15 V up to 34 uA
xm0 NODE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0.0018 nrs=0.0018

* output mirrors, equal to M0
xm1 md1 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0.0018 nrs=0.0018
xm2 md2 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0.0018 nrs=0.0018
xm3 md3 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0.0018 nrs=0.0018
xm4 md4 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0.0018 nrs=0.0018

* cascodes
* W/L 20 at L 2 um: moderate inversion at full scale, so 0.15 V of V_DS holds them saturated, and
* L 2 um cuts the drain-induced shift between the outputs (0.5 to 1.2 V) and the replica at VDD
xc1 OUT0 VCASC md1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0073 nrs=0.0073
xc2 OUT1 VCASC md2 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0073 nrs=0.0073
xc3 OUT2 VCASC md3 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0073 nrs=0.0073
xc4 OUT3 VCASC md4 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0073 nrs=0.0073

* Miller capacitor, about 10 pF
* four 35 x 35 um MIM plates
xcc0 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc1 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc2 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc3 NODE cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* nulling resistor, about 1/gm0 at code 1
* four bars of 0.35 x 60 um, about 220 kohm
xrz0 cz rz1 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz1 rz1 rz2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz2 rz2 rz3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrz3 rz3 NGATE VSS sky130_fd_pr__res_high_po w=0.35 l=60
.ends codebias_sink
