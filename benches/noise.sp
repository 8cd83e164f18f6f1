* Ormvel input-referred noise with the attenuators held in one phase
.param inject=0
.include $ROOT/benches/held.inc

.control
op
let op_error_mv = 1000 * (v(OUT) - v(VSRC))
let iu_ua = -1e6 * i(vprobe)
print op_error_mv iu_ua
if abs(op_error_mv) > 20
  echo "error: OUT - VSRC is $&op_error_mv mV at the operating point, over 20 mV"
  quit 1
end
noise v(OUT) vsrc dec 20 0.5 10k 1
setplot noise1
wrdata noise_density inoise_spectrum
setplot noise2
let vn_uv = 1e6 * inoise_total
print vn_uv

* SAMPLED KT/C, AN ESTIMATE
* ngspice has no periodic noise analysis. Each attenuator leaves kT/(C1 + C2) on X at every
* reset, 3 times that referred to the input, held for a clock period: two attenuators give
* 2 x 9 kT/C x 2 T over the band from the held samples' low-frequency density.
let period = 500e-9
if modefast < 0.5
  let period = 5e-6
end
if modemicro > 0.5
  let period = 20e-6
end
let ktc_est_uv = 1e6 * sqrt(2 * 9 * 1.380649e-23 * 300 / 4.5e-12 * 2 * period * 10e3)
let vn_with_ktc_uv = sqrt(vn_uv^2 + ktc_est_uv^2)
print ktc_est_uv vn_with_ktc_uv
.endc
.end
