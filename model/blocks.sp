* Ormvel block runs for the model's fit
* The attenuators are held in one phase as in the loop bench. At each output level of the judged
* step pair: the operating point, the loop gain and both attenuators' ratios. Then a large step with
* the loop closed gives the slew rates, and the two rails give the rail gap.
.param inject=1
.param level_lo=0.1 level_hi=0.3
.include $ROOT/benches/held.inc
.csparam level_lo={level_lo}
.csparam level_hi={level_hi}

.control
foreach index 0 1
  if $index = 0
    let target = level_lo
  else
    let target = level_hi
  end

* OPERATING POINT
  alter vsrc dc = $&target
  alter vsrc ac = 0
  alter vinject ac = 1
  op
  let out_op = v(OUT)
  echo "$&target $&out_op" >> levels.txt

* LOOP GAIN
  ac dec 20 10 100meg
  let loop = -v(OUT) / v(FB)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_$index loop_re loop_im
  let gpos_fb = v(xcore.gpos) / v(FB)
  let gneg_fb = v(xcore.gneg) / v(FB)
  let inp_fb = v(INP) / v(FB)
  wrdata gates_$index real(gpos_fb) imag(gpos_fb) real(gneg_fb) imag(gneg_fb) real(inp_fb) imag(inp_fb)

* ATTENUATORS
* Each gate also takes a share of the other through the input pair. Above the crossover OUT no
* longer follows INP, so this run and the loop gain run above are both needed to separate the two.
  alter vsrc ac = 1
  alter vinject ac = 0
  ac dec 20 10 100meg
  let positive = v(xcore.gpos) / v(INP)
  let negative = v(xcore.gneg) / v(OUT)
  let closed = v(OUT) / v(INP)
  wrdata ratios_$index real(positive) imag(positive) real(negative) imag(negative) real(closed) imag(closed)
end

* SLEW
alter vinject ac = 0
alter vsrc ac = 0
alter @vsrc[pulse] = [ 0.1 1.1 100n 10n 10n 2.9u 6u ]
tran 2n 6u
wrdata slew v(VSRC) v(OUT)

* RAIL GAP
* A let vector belongs to the plot of its analysis, so each rail is written out at once.
alter vsrc dc = 0
op
let out_low = v(OUT)
echo "$&out_low" > rails.txt
alter vsrc dc = $&supply
op
let out_high = v(OUT)
echo "$&out_high" >> rails.txt
.endc
.end
