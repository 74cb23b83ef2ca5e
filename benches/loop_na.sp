codebias_na loop_na: the VGN loop broken between SN and the VGN OTA's SENSE input, at five codes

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

* variant from its blocks, wired as cells/codebias_na.spice except at SENSE
.include $ROOT/cells/codebias_core.spice
xcore VDD 0 C0 C1 C2 C3 C4 C5 C6 TOP NODE VREF NGATE ZERO ZEROB CTAIL VDD 0 codebias_core
xsplit NODE NGATE SN VGN ZERO ZEROB VDD 0 OUT0 OUT1 OUT2 OUT3 codebias_nasplit
xvgn VDD 0 NODE SENSE VGN CTAIL codebias_navgn

* wire estimates, as in the top level
cwire_sn SN 0 50f
cwire_vgn VGN 0 100f

* loop break between SN and SENSE, closed through 1 ohm for the operating point
* For the ac, the break opens to 1e15 ohm and SENSE is driven through 1 ohm from a source set to
* the closed loop's SN, so the open loop sits at the closed loop's operating point. The reactive
* break of benches/loop.sp (1e12 H, 1 F) left this loop's response noisy from a few kHz on, about
* 0.15 absolute at each point above 100 kHz.
rbreak SN SENSE 1
rdrive inj SENSE 1e15
vinject inj 0 dc 0 ac 1

* replica of the SENSE input's load on SN
* Set after each operating point to the sensing pfet's cgg, which counts its whole gate charge and
* so loads SN a little more than the loop does.
crep SN 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(NODE) v(SN) v(SENSE) v(VGN) v(NGATE) @m.xvgn.xp2.msky130_fd_pr__pfet_01v8[cgg]
let vhi = @vdd[dc]
echo "loop_na: codes 1, 2, 8, 64 and 127, op then ac"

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
  let cin = @m.xvgn.xp2.msky130_fd_pr__pfet_01v8[cgg]
  let vnode = v(NODE)
  let vsn = v(SN)
  let vgn = v(VGN)
  echo "loop_na: code $code op: node $&vnode sn $&vsn vgn $&vgn cin $&cin"
  set opplot = $curplot

  * skip the ac when SN is not held at NODE, so the post script finds no file
  if abs(vsn - vnode) < 0.02
    alter crep c = cin
    set vclosed = $&vsn
    alter vinject dc = vsn
    alter rbreak = 1e15
    alter rdrive = 1
    op
    let vopen = v(SN)
    let vgnopen = v(VGN)
    echo "loop_na: code $code open-loop op: sn $&vopen vgn $&vgnopen"
    if abs(vopen - $vclosed) < 1e-4
      ac dec 20 1m 100meg
      let tloop = -v(SN)/v(SENSE)
      set datafile = vgn_code{$code}.txt
      wrdata $datafile tloop
    else
      echo "ERROR loop_na: code $code, the open loop left the closed loop's operating point"
    end
    setplot $opplot
  else
    echo "ERROR loop_na: code $code, SN not held at NODE at the operating point"
  end

  * close the break for the next code
  alter rbreak = 1
  alter rdrive = 1e15
  alter vinject dc = 0
  destroy all
end
echo "loop_na: done"
.endc
.end
