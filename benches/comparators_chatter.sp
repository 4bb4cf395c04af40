window comparator edges after the reversal step

* supply and bias
VDD vdd 0 {vdd}
XBIAS vdd 0 vdd ready ib_otaa ib_otab ib_win ib_hand ib_wd ib_os bias
VVL vl 0 0.1
VVH vh 0 0.5

* integrator output through 1 kOhm, 40 mV/us ramps that turn 100 ns after each tap crossing
* of OUT - VK, two cycles with VK at 45.5 mV and two at 4.5 mV before the step
VOUTSRC out_src 0 PWL(0u 0.0955 2u 0.0955 2.1u 0.5255 2.7u 0.5495 12.675u 0.1505
+ 22.65u 0.5495 32.625u 0.1505 33u 0.1505 33.1u 0.4845 33.7u 0.5085 43.675u 0.1095
+ 53.65u 0.5085 63.625u 0.1095 64.5u 0.1095)
ROUT out_src out 1k

* reversal step of 2 k Vs = 9 mV on VK, 30 ns after SLOPE crosses half supply, back towards the
* threshold just crossed; the RC and the smooth step stand in for the phase generator
BSLOPE slope_copy 0 V=v(slope)
RDELAY slope_copy slope_late 43k
CDELAY slope_late 0 1p
BVK vk_src 0 V=0.0455 - 0.041 * (0.5 + 0.5 * tanh((time - 33u) / 20n)) + 0.009 * (0.5 - 0.5 * tanh((v(slope_late) - 0.5 * {vdd}) / 0.01))
RVK vk_src vk 21k

* comparator with the gate loads of the next stages
XWIN vdd 0 out vk vl vh ib_win slope slope_n window_comparator
CSLOPE slope 0 30f
CSLOPEN slope_n 0 30f

.options method=gear reltol=1e-4 chgtol=3e-16
.control
save v(vdd) v(out) v(vk) v(slope)
tran 1n 64.5u 0 2n

* count SLOPE edges after start-up against the eight tap crossings
let half = 0.5 * mean(v(vdd))
let high = v(slope) gt half
let count = length(high)
let edges = 0
let index = 1
let last = high[0]
while index lt count
  if high[index] ne last
    if time[index] gt 1u
      let edges = edges + 1
    end
    let last = high[index]
  end
  let index = index + 1
end
let extra = edges - 8
echo "slope_edges = $&edges"
echo "extra_edges = $&extra"
.endc
.end
