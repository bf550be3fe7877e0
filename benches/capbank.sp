capbank: f0 of one section at every code, the step across every carry and the margin of the 20 MHz code
.include ../ip/ifp_buf.sp
.include ../ip/ifp_bias.sp
.include ../ip/ifp_section.sp
.include ../ip/ifp_capbank.sp

.param vdd=1.8

* supply and references
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
iref vdd iref 10u
xbias vdd 0 iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias

* section driven through R_d and loaded by its buffer, as in the filter
vsig sig 0 dc 0.9 ac 1
rd sig in 290
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0
xdut vdd 0 in x y vcm1 vbn vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 ifp_section
xbuf vdd 0 x out vcm1 vbp ifp_buf
vload ld 0 0.9
rload out ld 20k
cload out 0 1p

* the bank alone at code 26, driven at its top plate
vbank top 0 dc 0.9 ac 1
vhigh high 0 {vdd}
xbank top 0 0 0 high 0 high high 0 ifp_capbank

.control
set num_threads=1
save x vbank#branch

* bank capacitance at code 26
ac lin 1 20e6 20e6
let c_bank26_pf = abs(imag(vbank#branch)) / (2*pi*20e6) * 1e12
print c_bank26_pf

* f0 at every code: the phase of v(x) crosses zero at the section's resonance
* A coarse sweep finds it and a fine one within 1 % places it. Every measure starts from zero,
* because one that fails keeps the value of the run before.
setplot const
let f0 = vector(64) * 0
let failed = 0
let code = 0
while code < 64
  let level = @vhigh[dc]
  let bit = 0
  while bit < 6
    let on = floor(code / 2^bit) % 2
    let volts = on * $&level
    alter vt{$&bit} dc = $&volts
    let bit = bit + 1
  end

  ac dec 200 6e6 50e6
  let coarse = 0
  meas ac coarse when vp(x)=0 cross=1
  if coarse > 0
    let low = coarse * 0.99
    let high = coarse * 1.01
    ac lin 201 $&low $&high
    let fine = 0
    meas ac fine when vp(x)=0 cross=1
    let f0[code] = fine
  end
  if f0[code] = 0
    echo "capbank: no resonance found at code $&code"
    let failed = failed + 1
  end
  let code = code + 1
end

* steps as a percentage of f0, largest over the trimmable codes 4 to 59
setplot const
if failed = 0
  let largest = 0
  let largest_at = 0
  let code = 0
  while code < 63
    let next = code + 1
    let step = 100 * (f0[code] / f0[next] - 1)
    echo step_{$&code}_{$&next}_pct = $&step
    if code >= 4 and next <= 59 and step > largest
      let largest = step
      let largest_at = code
    end
    let code = code + 1
  end
  echo step_max_pct = $&largest
  echo step_max_from_code = $&largest_at

  * the code that lands 20.0 MHz, interpolated in ln f0, and its margin to the ends of the range
  let code_20mhz = -1
  let code = 0
  while code < 63
    let next = code + 1
    if f0[code] >= 20e6 and f0[next] < 20e6
      let code_20mhz = code + ln(f0[code] / 20e6) / ln(f0[code] / f0[next])
    end
    let code = code + 1
  end
  if code_20mhz >= 0
    let margin_to_4 = code_20mhz - 4
    let margin_to_59 = 59 - code_20mhz
    let f0_code26_mhz = f0[26] / 1e6
    print code_20mhz margin_to_4 margin_to_59 f0_code26_mhz
  else
    echo "capbank: 20.0 MHz lies outside codes 0 to 63"
  end
end
.endc
.end
