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

* ATTENUATORS
* Both are read with the loop closed, where G+ and G- move together as in use: the input pair's
* gate capacitance is then bootstrapped on both sides, as it is not while the loop is broken.
  alter vsrc ac = 1
  alter vinject ac = 0
  ac dec 20 10 100meg
  let positive = v(xcore.gpos) / v(INP)
  let negative = v(xcore.gneg) / v(OUT)
  let positive_re = real(positive)
  let positive_im = imag(positive)
  let negative_re = real(negative)
  let negative_im = imag(negative)
  wrdata ratios_$index positive_re positive_im negative_re negative_im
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
