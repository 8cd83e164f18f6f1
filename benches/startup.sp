Ormvel bias start-up from a supply ramp and from the zero-current state
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param slow=0
.param micro={fast > 0.5 ? 0 : slow}

* COPY 1, SUPPLY RAMP
vsupply1 vdd1 0 pwl(0 0 10u {vdd})
vmode1 mode1 0 pwl(0 0 10u {fast*vdd})
rmode1 mode1 fasts1 1k
vmicro1 micro1 0 pwl(0 0 10u {(fast > 0.5 ? 0 : slow)*vdd})
xbias1 vdd1 0 fasts1 micro1 vbn1 vbp1 vcp1 ormvel_bias

* COPY 2, FULL SUPPLY FROM ZERO CURRENT
vsupply2 vdd2 0 {vdd}
vmode2 mode2 0 {fast*vdd}
rmode2 mode2 fasts2 1k
vmicro2 micro2 0 {(fast > 0.5 ? 0 : slow)*vdd}
xbias2 vdd2 0 fasts2 micro2 vbn2 vbp2 vcp2 ormvel_bias

* The .ic holds both core gates where no core device conducts (ngate low, pgate
* at the supply) through the operating point and lets go at t = 0. uic is not
* used, because the nodes it leaves at 0 V under a full supply kick the core on
* while they charge, with or without the start-up device.
.ic v(xbias2.ngate)=0 v(xbias2.pgate)={vdd}

* BIAS LOADS
* Gates of the amplifier's bias devices with drain and source tied, so they
* add capacitance and draw no current from the copy's supply.
xloadn1 0 vbn1 0 0 sg13_lv_nmos w=2u l=2u m=6
xloadp1 vdd1 vbp1 vdd1 vdd1 sg13_lv_pmos w=4u l=2u m=12
xloadc1 vdd1 vcp1 vdd1 vdd1 sg13_lv_pmos w=4u l=0.5u m=4
xloadn2 0 vbn2 0 0 sg13_lv_nmos w=2u l=2u m=6
xloadp2 vdd2 vbp2 vdd2 vdd2 sg13_lv_pmos w=4u l=2u m=12
xloadc2 vdd2 vcp2 vdd2 vdd2 sg13_lv_pmos w=4u l=0.5u m=4

* IU PROBE
* A copy of the VBN reference diode whose drain follows VBN, so it carries
* exactly the diode's current. Fed from its own source to keep it out of the
* copy's supply current.
eprobe probe 0 vbn1 0 1
viu probe probe_d 0
xprobe probe_d vbn1 0 0 sg13_lv_nmos w=2u l=2u

* Gear integration, because trapezoidal ringing on the held start pushed
* samples of copy 2 under the threshold until the 10 us breakpoint.
.options method=gear

* MODE FLAG FOR THE CONTROL BLOCK
vflag flag 0 {fast}
vmicroflag microflag 0 {fast > 0.5 ? 0 : slow}

.control
set num_threads=1
save i(vsupply1) i(vsupply2) i(viu) v(flag) v(microflag)
tran 5n 40u 0 20n

* REFERENCE
* The core current is taken as each copy's whole supply current. Once the core
* runs, every branch but the start-up pull-up (20 to 50 nA) is a fixed multiple
* of it, so the 90% point is the core's own. The design value is the block's
* supply current at tt. Linearize first, so the window mean is a plain mean.
linearize i(vsupply1) i(vsupply2) i(viu) v(flag) v(microflag)
let fast = v(flag)[0]
let micro = v(microflag)[0]
let idesign = 5.4e-6*fast + 3.9e-6*(1 - fast - micro) + 2.4e-6*micro
let isupply1 = -i(vsupply1)
let isupply2 = -i(vsupply2)
let window = time ge 35u
if mean(window) <= 0
  echo "error: run too short for the reference window"
  quit 1
end
let iref = mean(isupply1*window)/mean(window)
let iu = mean(i(viu)*window)/mean(window)
if iref < 0.5*idesign
  echo "error: ramped copy settled at $&iref A, under half the design current"
  quit 1
end

* Copy 2 must begin near zero current, or the .ic did not take hold.
if isupply2[0] > 0.1*iref
  echo "error: copy 2 did not start from the zero-current state"
  quit 1
end

* START-UP TIMES
* Each time is the last sample under 90% of the reference, and 0 for a copy
* that never drops under it.
let threshold = 0.9*iref
let low1 = isupply1 lt threshold
let low2 = isupply2 lt threshold
let t1 = vecmax(time*low1)
let t2 = vecmax(time*low2)
let t_ramp_us = t1/1e-6
let t_zero_us = t2/1e-6
let t_bias_us = (t1 gt t2)*t_ramp_us + (t1 le t2)*t_zero_us
let i_core_ua = iref/1e-6
let iu_na = iu/1e-9
print t_bias_us
print i_core_ua
print iu_na
print t_ramp_us
print t_zero_us
.endc

.end
