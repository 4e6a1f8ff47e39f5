raktia buffer: input window, small-signal gain and fixed offset of the output follower
* ------------------------------------------------------------------------------
* buffer.sp    buffer input window, gain and offset
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
vdd     vdd     0      {vdd}
ibias   vdd     ibias  1u
vin     in      0      {0.5*vdd}

* vsupply reads the buffer current alone, because the tail current falls once
* the tail leaves saturation while the follower gain still looks healthy.
vsupply vdd     vddbuf 0

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* rst_n is tied high, so the bias filter's bypass stays open.
xbias ibias vdd vbn vdd 0 bias_tree
xbuf  in out vbn vddbuf 0 buffer
cload out 0 2p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* offset_mv is out - in at vclamp (0.5 vdd), the centre of the v3 swing. The
* window is the input range around vclamp in which the slope stays at least
* 0.98 of its value there and the buffer current stays at least 0.9 of its
* value there. A 10% current loss puts the tail V_DS near 80 mV at ss, 0 C.
.control
set num_threads=1

let start = 0.2
let step  = 0.002

op
let centre    = 0.5 * v(vdd)
let offset_mv = (v(out) - v(in)) * 1e3
let stop      = v(vdd) - 0.1

dc vin $&start $&stop $&step

let slope   = deriv(v(out))
let current = i(vsupply)
let last    = length(slope) - 1
let middle  = floor((op1.centre - start) / step + 0.5)
let slope_middle   = slope[middle]
let current_middle = current[middle]

let lower = middle
let inside = 1
while inside > 0
  if lower <= 0
    let inside = 0
  else
    let next = lower - 1
    if slope[next] < 0.98 * slope_middle
      let inside = 0
    end
    if current[next] < 0.9 * current_middle
      let inside = 0
    end
    if inside > 0
      let lower = next
    end
  end
end

let upper = middle
let inside = 1
while inside > 0
  if upper >= last
    let inside = 0
  else
    let next = upper + 1
    if slope[next] < 0.98 * slope_middle
      let inside = 0
    end
    if current[next] < 0.9 * current_middle
      let inside = 0
    end
    if inside > 0
      let upper = next
    end
  end
end

let low_edge  = v(in)[lower]
let high_edge = v(in)[upper]
let offset    = op1.offset_mv
echo "low_v = $&low_edge"
echo "high_v = $&high_edge"
echo "gain = $&slope_middle"
echo "offset_mv = $&offset"
.endc
.end
