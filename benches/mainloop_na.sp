codebias_na mainloop_na: the output-node loop broken at the OTA's INP, at five codes

* supply
vdd VDD 0 {vdd}

* code pins, each from a 1 kohm source
vc0 cs0 0 0
vc1 cs1 0 0
vc2 cs2 0 0
vc3 cs3 0 0
vc4 cs4 0 0
vc5 cs5 0 0
vc6 cs6 0 0
rc0 cs0 C0 1k
rc1 cs1 C1 1k
rc2 cs2 C2 1k
rc3 cs3 C3 1k
rc4 cs4 C4 1k
rc5 cs5 C5 1k
rc6 cs6 C6 1k

* outputs held at 0.85 V
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

* variant from its blocks, wired as codebias_core and codebias_na except at
* the OTA's INP
xref VDD 0 PB codebias_ref
xmir VDD PB TOP ITAIL ILEVEL CTAIL ICMP IPARK codebias_mirror
xdrv VDD 0 C0 C1 C2 C3 C4 C5 C6 GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D ZERO ZEROB codebias_drive
xlad TOP NODE 0 0 VDD GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D codebias_ladder
xlev ILEVEL VREF 0 codebias_level
xota VDD 0 INP VREF NGATE ITAIL ICMP NODE VDD 0 codebias_ota
xpark IPARK NODE ZERO ZEROB VDD 0 codebias_park
xsplit NODE NGATE SN VGN ZERO ZEROB VDD 0 OUT0 OUT1 OUT2 OUT3 codebias_nasplit
xvgn VDD 0 NODE SN VGN CTAIL codebias_navgn

* wire estimates, as in the two cells
cwire_top TOP 0 50f
cwire_node NODE 0 100f
cwire_ngate NGATE 0 150f
cwire_vref VREF 0 50f
cwire_sn SN 0 50f
cwire_vgn VGN 0 100f

* loop break: DC through the inductor, AC injected at INP
* As in benches/loop.sp, 1e12 H keeps the loop open over the whole sweep. The VGN loop stays
* closed, since it follows NODE and does not feed back into it.
lbreak NODE INP 1e12
cinject INP inj 1
vinject inj 0 dc 0 ac 1

* replica of the OTA's input capacitance on NODE
* Set after each operating point to the input pfet's cgg, which counts its whole gate charge and so
* loads NODE a little more than the loop does.
crep NODE 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(NODE) v(INP) v(NGATE) v(VREF) v(SN) @m.xota.xp1.msky130_fd_pr__pfet_01v8_hvt[cgg]
let vhi = @vdd[dc]
echo "mainloop_na: codes 1, 2, 8, 64 and 127, op then ac"

* run each code
foreach code 1 2 8 64 127
  let c = $code
  alter vc0 dc = vhi*(floor(c/1)-2*floor(c/2))
  alter vc1 dc = vhi*(floor(c/2)-2*floor(c/4))
  alter vc2 dc = vhi*(floor(c/4)-2*floor(c/8))
  alter vc3 dc = vhi*(floor(c/8)-2*floor(c/16))
  alter vc4 dc = vhi*(floor(c/16)-2*floor(c/32))
  alter vc5 dc = vhi*(floor(c/32)-2*floor(c/64))
  alter vc6 dc = vhi*(floor(c/64)-2*floor(c/128))
  destroy all
  op
  let cin = @m.xota.xp1.msky130_fd_pr__pfet_01v8_hvt[cgg]
  let vnode = v(NODE)
  let vref = v(VREF)
  let vgate = v(NGATE)
  let vsn = v(SN)
  echo "mainloop_na: code $code op: node $&vnode vref $&vref ngate $&vgate sn $&vsn cin $&cin"
  set opplot = $curplot

  * skip the ac when the op has not settled NODE on VREF, so the post script finds no file
  if abs(vnode - vref) < 0.02
    alter crep c = cin
    ac dec 20 1m 100meg
    let tloop = -v(NODE)/v(INP)
    set datafile = mainloop_code{$code}.txt
    wrdata $datafile tloop
    setplot $opplot
  else
    echo "ERROR mainloop_na: code $code, NODE not regulated at the operating point"
  end
  destroy all
end
echo "mainloop_na: done"
.endc
.end
