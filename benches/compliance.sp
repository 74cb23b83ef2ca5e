codebias compliance: full scale as each output sweeps 0.5 to 1.2 V

* supply
vdd VDD 0 {vdd}

* code 127 through 1 kohm sources
vcode cs 0 {vdd}
rc0 cs C0 1k
rc1 cs C1 1k
rc2 cs C2 1k
rc3 cs C3 1k
rc4 cs C4 1k
rc5 cs C5 1k
rc6 cs C6 1k

* outputs held at 0.85 V unless swept
vo0 OUT0 0 0.85
vo1 OUT1 0 0.85
vo2 OUT2 0 0.85
vo3 OUT3 0 0.85

.include $ROOT/cells/codebias_core.spice
.include $ROOT/cells/codebias.spice
xdut VDD 0 C0 C1 C2 C3 C4 C5 C6 OUT0 OUT1 OUT2 OUT3 codebias

.control
set num_threads=1
save i(vo0) i(vo1) i(vo2) i(vo3)

* sweep one output at a time, in 50 mV steps: the current moves monotonically with the pin, so its
* extremes are at the ends, and each point of the whole generator costs 1 to 4 s under signoff
foreach out 0 1 2 3
  echo "compliance: OUT$out from 0.5 to 1.2 V"
  dc vo$out 0.5 1.2 0.05
  let iout = -i(vo$out)
  if $out = 0
    wrdata compliance_out0.txt iout
  end
  meas dc inom find iout at=0.85
  meas dc imax max iout
  meas dc imin min iout
  if inom > 0
    let shift_pct = 100*(imax - imin)/inom
    echo "shift_pct = $&shift_pct"
  else
    echo "ERROR: no full-scale current on OUT$out"
  end
end
.endc
.end
