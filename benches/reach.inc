* ----------------------------------------------------------------------
* reach.inc  channels that no code reaches
* ----------------------------------------------------------------------
* Expects code_min and code_max from range.inc; leaves channel_mhz (VCO
* frequency of the 27 channels), channel_code (-1 where unreached) and
* unreached.

* 4 x 868.3, 4 x (906 + 2(k-1)) for k = 1 to 10, 2 x (2405 + 5(k-11)) above
let nchannels = 27
let channel_mhz = vector(nchannels)
let channel_mhz[0] = 4*868.3
let k = 1
while k < 11
  let channel_mhz[k] = 4*(906 + 2*(k - 1))
  let k = k + 1
end
while k < nchannels
  let channel_mhz[k] = 2*(2405 + 5*(k - 11))
  let k = k + 1
end

let channel_code = vector(nchannels)
let unreached = 0
let k = 0
while k < nchannels
  let fc = channel_mhz[k]
  let best = -1
  let code = 0
  while code < 12
    if (fc >= code_min[code]) & (fc <= code_max[code]) & (best < 0)
      let best = code
    end
    let code = code + 1
  end
  let channel_code[k] = best
  if best < 0
    let unreached = unreached + 1
  end
  let k = k + 1
end
