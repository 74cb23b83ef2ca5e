codebias loop: output-node and cascode-bias loops, each broken at its OTA's input, at five codes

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

* generator from its blocks, wired as cells/codebias.spice except at the two OTA inputs
xref VDD 0 PB codebias_ref
xmir VDD PB TOP ITAIL ILEVEL CTAIL ICMP IPARK codebias_mirror
xdrv VDD 0 C0 C1 C2 C3 C4 C5 C6 GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D ZERO ZEROB codebias_drive
xlad TOP NODE 0 0 VDD GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D codebias_ladder
xlev ILEVEL VREF 0 codebias_level
xota VDD 0 INP VREF NGATE ITAIL ICMP NODE CTAIL RDRAIN codebias_ota
xsink NODE NGATE VCASC ZERO ZEROB RDRAIN RCD VDD 0 OUT0 OUT1 OUT2 OUT3 codebias_sink
xcasc VDD 0 NODE VCASC CTAIL SENSE RCD codebias_casc
xpark IPARK NODE ZERO ZEROB VDD 0 codebias_park

* wire estimates, as in the top level
cwire_top TOP 0 100f
cwire_node NODE 0 150f
cwire_ngate NGATE 0 150f
cwire_vref VREF 0 50f
cwire_vcasc VCASC 0 100f
cwire_rdrain RDRAIN 0 50f
cwire_out0 OUT0 0 50f
cwire_out1 OUT1 0 50f
cwire_out2 OUT2 0 50f
cwire_out3 OUT3 0 50f

* loop break: DC through the inductor, AC injected at INP
* 1e12 H is already over 6 Gohm at 1 mHz, so the loop is open over the whole sweep (1e15 H gives the
* same margins).
lbreak NODE INP 1e12
cinject INP inj 1
vinject inj 0 dc 0 ac 1

* replica of the OTA's input capacitance on NODE
* Set after each operating point to the input pfet's cgg (about 0.21 pF). That counts its whole gate
* charge, which is a little pessimistic, since the tail follows INP by half.
crep NODE 0 1p

* cascode-bias loop break, the same way, between the replica drain and the OTA's SENSE input
* The other loop stays closed during each AC run: its inductor is shorted to 1 pH, its injection
* and replica capacitors opened to 1 aF.
lcbreak RDRAIN SENSE 1e12
ccinject SENSE cinj 1
vcinject cinj 0 dc 0 ac 1
ccrep RDRAIN 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(NODE) v(INP) v(NGATE) v(VREF) @m.xota.xp1.msky130_fd_pr__pfet_01v8_hvt[cgg]
+ v(RDRAIN) v(SENSE) v(VCASC) @m.xcasc.xp2.msky130_fd_pr__pfet_01v8[cgg]
let vhi = @vdd[dc]
echo "loop: codes 1, 2, 8, 64 and 127, op then ac of each loop"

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
  let ccin = @m.xcasc.xp2.msky130_fd_pr__pfet_01v8[cgg]
  let vdrain = v(RDRAIN)
  let vcasc = v(VCASC)
  echo "loop: code $code op: node $&vnode vref $&vref ngate $&vgate cin $&cin"
  echo "loop: code $code op: replica drain $&vdrain vcasc $&vcasc cin $&ccin"
  set opplot = $curplot

  * skip the ac when the op has not settled NODE on VREF, so the post script finds no file
  if abs(vnode - vref) < 0.02
    alter crep c = cin
    alter lcbreak = 1e-12
    alter ccinject c = 1e-18
    alter ccrep c = 1e-18
    alter @vcinject[acmag] = 0
    alter @vinject[acmag] = 1
    ac dec 20 1m 100meg
    let tloop = -v(NODE)/v(INP)
    set datafile = loop_code{$code}.txt
    wrdata $datafile tloop
    setplot $opplot
  else
    echo "ERROR loop: code $code, NODE not regulated at the operating point"
  end

  * break the cascode-bias loop, close the output-node loop
  if abs(vdrain - vnode) < 0.02
    alter lcbreak = 1e12
    alter ccinject c = 1
    alter ccrep c = ccin
    alter @vcinject[acmag] = 1
    alter lbreak = 1e-12
    alter cinject c = 1e-18
    alter crep c = 1e-18
    alter @vinject[acmag] = 0
    ac dec 20 1m 100meg
    let tcasc = -v(RDRAIN)/v(SENSE)
    set datafile = casc_code{$code}.txt
    wrdata $datafile tcasc
  else
    echo "ERROR loop: code $code, replica drain not held at NODE at the operating point"
  end

  * restore the output-node break for the next code
  alter lbreak = 1e12
  alter cinject c = 1
  destroy all
end
echo "loop: done"
.endc
.end
