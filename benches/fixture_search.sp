* risa comparator trip points of slices 14 to 17 in turn on the fixture's shared vin, by successive approximation
.include midscale_fixture.spice

vsupply vdd 0 {vdd}
vrh vrefh_src 0 {vrefh}
rrh vrefh_src vrefh 100
vrl vrefl_src 0 {vrefl}
rrl vrefl_src vrefl 100

vclk clk_src 0 pulse(0 {vdd} 0.9995u 1n 1n 499n 1u)
rclk clk_src clk 50

* The control loop below sets this source between conversions.
vin vin_src 0 dc 0.85
rin vin_src vin 1k

xfixture vin clk vrefl vrefh onehot13 onehot14 onehot15 onehot16 onehot17 vdd 0 midscale_fixture

.save v(clk) v(vdd) v(vin_src) v(xfixture.t14) v(xfixture.xdut.t15) v(xfixture.xdut.t16)
+ v(xfixture.xdut.t17) v(xfixture.xdut.tap14) v(xfixture.xdut.tap15) v(xfixture.xdut.tap16)
+ v(xfixture.tap17)

* Two warm-up conversions at 0.85 V, then six steps of successive approximation for each
* of slices 14, 15, 16 and 17 in turn, over +-20 mV about the tap that the slice reads.
* The last step is 0.625 mV, which adds 0.18 mV rms to a trip point against the 1.5 to 3.3 mV
* sigma that the rows judge; eight steps took a third more time. Against eight steps the
* trip points moved by 0.16 to 0.47 mV (two samples, typical). The loop stops the run 600 ns
* after each sampling edge, in the track phase, reads the slice's thermometer bit and sets the
* input of the next conversion. The measure reads only the waveforms: every conversion
* brackets each trip point.
.control
let warm = 2
let steps = 6
let total = warm + 4 * steps
let n = 1
while n le total
  let when = n * 1u + 0.6u
  stop when time = $&when
  let n = n + 1
end
let tstop = total * 1u + 0.7u
* A 10 ns maximum step gave the trip points of 5 ns within 0.02 mV, and 25 ns moved them by
* up to 0.4 mV (one sample, typical).
tran 5n $&tstop 0 10n

let lo = vector(4)
let hi = vector(4)
let n = 1
while n le total
  let last = length(time) - 1
  if n eq warm
    let lo[0] = v(xfixture.xdut.tap14)[last] - 20m
    let hi[0] = v(xfixture.xdut.tap14)[last] + 20m
    let lo[1] = v(xfixture.xdut.tap15)[last] - 20m
    let hi[1] = v(xfixture.xdut.tap15)[last] + 20m
    let lo[2] = v(xfixture.xdut.tap16)[last] - 20m
    let hi[2] = v(xfixture.xdut.tap16)[last] + 20m
    let lo[3] = v(xfixture.tap17)[last] - 20m
    let hi[3] = v(xfixture.tap17)[last] + 20m
  end
  if n gt warm
    let j = floor((n - warm - 1) / steps)
    if j eq 0
      let bit = v(xfixture.t14)[last]
    end
    if j eq 1
      let bit = v(xfixture.xdut.t15)[last]
    end
    if j eq 2
      let bit = v(xfixture.xdut.t16)[last]
    end
    if j eq 3
      let bit = v(xfixture.xdut.t17)[last]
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
wrdata offset.txt v(clk) v(vdd) v(vin_src) v(xfixture.t14) v(xfixture.xdut.t15) v(xfixture.xdut.t16) v(xfixture.xdut.t17) v(xfixture.xdut.tap14) v(xfixture.xdut.tap15) v(xfixture.xdut.tap16) v(xfixture.tap17)
.endc
.end
