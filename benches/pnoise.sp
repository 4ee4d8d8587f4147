* rostank pnoise bench: phase noise estimate at 4.8 GHz from .noise and tank Q
* ----------------------------------------------------------------------
* pnoise.sp  phase noise estimate at 1 MHz offset
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis. The tank's equivalent noise
* current is taken from .noise at the balanced operating point and turned
* into phase noise with an impulse sensitivity of rms 1/sqrt(2) and the
* charge swing of a short transient, so the figure is an estimate.

.include rostank_tb.inc

* no KLU here, because it breaks .noise

* test current into the tank, and a copy of the coil to read its inductance
iprobe    xdut.tankn xdut.tankp dc 0 ac 1
xcoil     coil 0 rostank_inductor
icoil     0 coil dc 0 ac 1

.control
set num_threads=1
let f_target = 4.8e9
let offset   = 1e6

* powered up at the operating point
compose pd_pwl values 0 0 1 0
alter @vpd[pwl] = pd_pwl

* small-signal resonance of codes 0 to 7 at both tuning ends
let ncodes   = 8
let tedge    = 100p
let npoints  = 2
let f_peak   = vector(2*ncodes)
let point_code  = vector(2)
let point_vtune = vector(2)
compose point_time values 10n 10n
let ksearch = 0
while ksearch < 2*ncodes
  let code = floor(ksearch/2)
  let vt = 0.2 + ksearch - 2*floor(ksearch/2)
  let point_code[0] = code
  let point_code[1] = code
  let point_vtune[0] = vt
  let point_vtune[1] = vt
.include schedule.inc
  ac lin 151 3g 6g
  let zmag = mag(v(xdut.tankp) - v(xdut.tankn))
  let best = 0
  let index = 0
  while index < length(zmag)
    if zmag[index] > zmag[best]
      let best = index
    end
    let index = index + 1
  end
  let fk = frequency[best]/1e6
  echo "code $&code, vtune $&vt V: small-signal resonance $&fk MHz"

  * each analysis hides the last one's vectors, so results go to the
  * constants plot through a string variable
  set resonance = "$&fk"
  setplot const
  let f_peak[ksearch] = $resonance*1e6
  let ksearch = ksearch + 1
end

* the code that holds 4.8 GHz furthest from its ends
let best_code = -1
let best_margin = 0
let best_vtune = 0
let code = 0
while code < ncodes
  let f_one = f_peak[2*code]
  let f_two = f_peak[2*code + 1]
  if f_one <> f_two
    let margin = (f_target - f_one)*(f_two - f_target)/(f_two - f_one)^2
    if margin > best_margin
      let best_margin = margin
      let best_code = code
      let best_vtune = 0.2 + (f_target - f_one)/(f_two - f_one)
    end
  end
  let code = code + 1
end
echo "4.8 GHz search: code $&best_code, vtune $&best_vtune V"

if best_code >= 0
  let point_code[0] = best_code
  let point_code[1] = best_code
  let point_vtune[0] = best_vtune
  let point_vtune[1] = best_vtune
.include schedule.inc

  * tank impedance, coil and output noise at the resonance
  ac lin 401 4.5g 5.1g
  let zmag = mag(v(xdut.tankp) - v(xdut.tankn))
  let best = 0
  let index = 0
  while index < length(zmag)
    if zmag[index] > zmag[best]
      let best = index
    end
    let index = index + 1
  end
  let f_zero = frequency[best]
  let z_tank = zmag[best]
  let coil_henry = imag(v(coil)[best])/(2*pi*f_zero)
  let coil_q = imag(v(coil)[best])/real(v(coil)[best])
  set keep_f_zero = "$&f_zero"
  set keep_z_tank = "$&z_tank"
  set keep_coil_henry = "$&coil_henry"
  set keep_coil_q = "$&coil_q"

  let f_noise_stop = f_zero*1.0001
  let f_noise_band = f_noise_stop - f_zero
  set keep_band = "$&f_noise_band"
  noise v(xdut.tankp,xdut.tankn) iprobe lin 2 $keep_f_zero $&f_noise_stop

  * the spectrum's plot number is not known here, so the density comes
  * from the integral over the narrow band, which is the current plot
  let noise_density = onoise_total/sqrt($keep_band)
  set keep_noise = "$&noise_density"

  * differential swing of the oscillating tank at that setting
  * the swing needs no fine step; the frequency is corrected for the
  * trapezoidal rule as in window.inc
  tran 10p 200n 0 10p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let swing_pp = -1
  meas tran swing_pp pp vtank from=180n to=200n
  let swing = swing_pp/2
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when vtank=0 rise=2 td=180n
  meas tran tlast when vtank=0 rise=52 td=180n
  let f_large = 50/(tlast - tfirst)
  let f_large = tan(pi*f_large*10p)/(pi*10p)

  let f_zero = $keep_f_zero
  let coil_henry = $keep_coil_henry
  let coil_q = $keep_coil_q
  let i_noise_sq = ($keep_noise/$keep_z_tank)^2
  let c_tank = 1/((2*pi*f_zero)^2*coil_henry)
  let charge = c_tank*swing
  let isf_rms_sq = 0.5
  let pn = db(isf_rms_sq*i_noise_sq/(2*charge^2*(2*pi*offset)^2))/2
  let f_zero_mhz = f_zero/1e6
  let f_large_mhz = f_large/1e6
  let coil_nh = coil_henry*1e9
  let c_tank_ff = c_tank*1e15
  let i_noise_pa = sqrt(i_noise_sq)*1e12
  echo "small-signal resonance $&f_zero_mhz MHz, oscillating at $&f_large_mhz MHz"
  echo "coil $&coil_nh nH with Q $&coil_q, tank $&c_tank_ff fF, swing $&swing V"
  echo "equivalent tank noise current $&i_noise_pa pA/rtHz"
  if (swing_pp > 0) & (tlast > tfirst)
    echo "pn_1mhz_dbc = $&pn"
  else
    echo "the tank did not oscillate, so no estimate is printed"
  end
else
  echo "no code holds 4.8 GHz, so nothing is printed"
end
.endc

.end
