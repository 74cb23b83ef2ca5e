* codebias_casc
* Cascode bias: a 5T OTA with a pfet_01v8 input pair on twice the mirror's tail current and an
* nfet_01v8 mirror load, which holds the replica branch's mirror drain (in codebias_sink, sensed at
* SENSE) at NODE by driving VCASC, the gate of every cascode, and a pfet diode that feeds the
* replica cascode's drain (RCD) from VDD.
* SENSE is tied to the replica drain at the top level, so the loop bench can break the loop there.

.subckt codebias_casc VDD VSS NODE VCASC ITAIL SENSE RCD
* input pair, well at VDD
* INP (NODE) drives the load's diode side, so VCASC falls as RDRAIN rises. The well at VDD
* raises the pair's V_SG, which keeps the output device saturated with VCASC near 0.9 V at full
* scale and ss_cold. Its offset only moves the mirror drains, which shifts the output ratio by about
* 0.012% a mV, so 40 um2 a device is enough.
xp1 dx NODE tail VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xp2 VCASC SENSE tail VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* tail, twice ITAIL
* On ITAIL alone (about 55 nA, more while the main OTA boosts it) VCASC slewed its 4 to 5 pF so
* slowly after power-up that at code 127 and sf, 1.62 V, -40 C the outputs reached 90% only 18.4 us
* after the ramp's start. Twice the current brings that under 14 us, and the loop's crossing moves
* from about 25 kHz to 50 to 70 kHz, still well below the replica drain's pole at code 1.
xtd ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xtm feed ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=2 m=2
xtp feed feed VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xto tail feed VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* mirror load
* long L for gain, as in the main OTA; twice the 4 um width that ITAIL alone had, so that at twice
* the current dx sits where it did and the mirror drains stay within 0.07 mV of their old level
xn1 dx dx VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xn2 VCASC dx VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036

* VCASC capacitor, about 0.9 pF
* sets the loop's dominant pole, so it crosses well below the replica drain's pole at code 1
xcv VCASC VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* replica cascode drain
* A 4/2 um pfet diode from VDD puts the replica cascode's drain 0.7 to 1.1 V below VDD, nearer the
* outputs' level, so the drain-induced shift between the replica and the outputs shrinks and the
* replica runs at only 1.125 times the outputs' density. At VDD the drains sat 0.7 mV below NODE
* at ss, 1.98 V, -40 C. A 1/2 um diode dropped 1.2 V at ss, 1.62 V, -40 C with the low resistor
* corner's 2.4 uA, which took the replica cascode into triode near full scale.
xrd RCD RCD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
.ends codebias_casc
