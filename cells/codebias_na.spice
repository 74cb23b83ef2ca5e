* codebias_na
* Top level of the nanoamp variant: the code-setting core (codebias_core: beta-multiplier reference,
* long-L pfet mirror, MOSFET-only R-2R current divider of pfet_01v8_lvt pseudo-resistors,
* output-node regulating loop, code-0 park), and the nanoamp output cell (codebias_nasplit: M0,
* one M0 unit as a branch at an eighth of its current, split sixteen ways between identical
* weak-inversion units under cascodes, four to the pins) with the VGN loop (codebias_navgn) that
* holds the split's common source at NODE. Each output is code x I_LSB / 128.
* The core's RPULL (the OTA's pull-down for the second loop's sensed node at power-up) is tied to
* VSS, since on SN it would pull the step's excess through the split into the outputs. Its CBOOST
* is tied to VDD, so the VGN loop's tail carries no boost: the VGN OTA multiplies CTAIL by eight,
* and with the boost on CTAIL its gm rose about tenfold during a step up, so VGN overshot and the
* outputs with it.

.subckt codebias_na VDD VSS C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3
xcore VDD VSS C0 C1 C2 C3 C4 C5 C6 TOP NODE VREF NGATE ZERO ZEROB CTAIL VDD VSS codebias_core
xsplit NODE NGATE SN VGN ZERO ZEROB VDD VSS OUT0 OUT1 OUT2 OUT3 codebias_nasplit
xvgn VDD VSS NODE SN VGN CTAIL codebias_navgn

* wire estimates between the output cell and the VGN loop
cwire_sn SN VSS 50f
cwire_vgn VGN VSS 100f
.ends codebias_na
