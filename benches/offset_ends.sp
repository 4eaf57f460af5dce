* risa comparator trip points of the end slices 1 and 31 by successive approximation
.include midscale_fixture.spice

vsupply vdd 0 {vdd}
vrh vrefh_src 0 {vrefh}
rrh vrefh_src vrefh 100
vrl vrefl_src 0 {vrefl}
rrl vrefl_src vrefl 100

vclk clk_src 0 pulse(0 {vdd} 0.9995u 1n 1n 499n 1u)
rclk clk_src clk 50

* The control loop below sets this source between conversions.
vin vin_src 0 dc 0.525
rin vin_src vin 1k

xfixture vin clk vrefl vrefh onehot13 onehot14 onehot15 onehot16 onehot17 vdd 0 midscale_fixture

.save v(clk) v(vdd) v(vin_src) v(xfixture.t1) v(xfixture.t31) v(xfixture.tap1) v(xfixture.tap31)

* As the offset bench, for slice 1 and then slice 31: two warm-up conversions, then eight
* steps of successive approximation a slice over +-20 mV about its tap.
.control
let warm = 2
let steps = 8
let total = warm + 2 * steps
let n = 1
while n le total
  let when = n * 1u + 0.6u
  stop when time = $&when
  let n = n + 1
end
let tstop = total * 1u + 0.7u
tran 5n $&tstop 0 10n

let lo = vector(2)
let hi = vector(2)
let n = 1
while n le total
  let last = length(time) - 1
  if n eq warm
    let lo[0] = v(xfixture.tap1)[last] - 20m
    let hi[0] = v(xfixture.tap1)[last] + 20m
    let lo[1] = v(xfixture.tap31)[last] - 20m
    let hi[1] = v(xfixture.tap31)[last] + 20m
  end
  if n gt warm
    let j = floor((n - warm - 1) / steps)
    if j eq 0
      let bit = v(xfixture.t1)[last]
    end
    if j eq 1
      let bit = v(xfixture.t31)[last]
    end
    let mid = (lo[j] + hi[j]) / 2
    if bit gt v(vdd)[last] / 2
      let hi[j] = mid
    else
      let lo[j] = mid
    end
  end
  if n ge warm
    if n lt total
      let j = floor((n - warm) / steps)
      let next = (lo[j] + hi[j]) / 2
      alter vin dc = $&next
    end
  end
  if n lt total
    resume
  end
  let n = n + 1
end

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset_ends.txt v(clk) v(vdd) v(vin_src) v(xfixture.t1) v(xfixture.t31) v(xfixture.tap1) v(xfixture.tap31)
.endc
.end
