quantizer comparator offset and delay
.include cells/quantizer.spice
.include benches/include/iref_source.sp

.csparam vcm={vdd/2}

* SUPPLY AND CLOCK
* The first edge decides the forcing level and the second the trial level.
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 1n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
Xclock clk ck vdd 0 clockgen

* V2 SOURCE
* Forcing level until 6 ns, then the trial level; the control block rewrites both.
Vp src_p 0 pwl(0 {vdd/2} 6n {vdd/2} 7n {vdd/2})
Vn src_n 0 pwl(0 {vdd/2} 6n {vdd/2} 7n {vdd/2})
Rp src_p v2p 100
Rn src_n v2n 100
Cp v2p 0 2p
Cn v2n 0 2p

* QUANTIZER AND DAC LATCH LOADS
Xquant v2p v2n ck ibias q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f

* BIAS FROM THE IREF PIN
* The op-amps are not in this bench, so their bias outputs and the DAC lines end at the bias block.
Xiref iref vdd 0 iref_source
Xbias iref vcm_bias ib_ota1 ib_ota2 ibias vbn vbl vbc vsh vbp vbpc 0 vdd 0 bias

.option klu

* The set-reset latches are bistable in the operating point, which otherwise needs gmin stepping.
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0

.control
save v(ck) v(q3) v(q6) v(vdd) v(xquant.xcomp3.prp) v(xquant.xcomp3.prn) v(xquant.xcomp6.prp) v(xquant.xcomp6.prn)
let delay_worst = 0
let grid = 0.08 / 512
let center = vector(4)
let index = 0
let wave = vector(6)
let wave[2] = 6n
let wave[4] = 7n
let nulls = vector(2)

* Vectors made before the first analysis stay visible in every later plot.
foreach name threshold null_step estimate guess step first_low second_offset forced forced_bit low high has_low has_high next trial vsup vlow vhigh qforce qtrial bit_force bit target vmid delay
  let $name = 0
end

* SEARCHES
* Each threshold is searched twice, once after a decision below it and once after a decision above,
* because the history of v2 moves the string sinks' gate line. The offset is the middle of the two.
* Trials sit on a grid of 0.156 mV counted from the threshold. A search tries its guess, steps away
* in doubling steps until a trial decides the other way, and bisects what lies between.
* The first search starts at the preamplifier's null, taken from two operating points, and the
* second at the first result.
foreach comp 3 6
  if $comp = 3
    let threshold = 0
    let second_offset = 0
  else
    let threshold = 0.408
    * The outer threshold sits 8 to 13 steps higher after a decision above it.
    let second_offset = 10
  end

  * preamplifier null
  let null_step = 0.01
  let wave[1] = vcm + threshold / 2
  let wave[3] = wave[1]
  let wave[5] = wave[1]
  alter @vp[pwl] = wave
  let wave[1] = vcm - threshold / 2
  let wave[3] = wave[1]
  let wave[5] = wave[1]
  alter @vn[pwl] = wave
  op
  let nulls[0] = v(xquant.xcomp{$comp}.prp) - v(xquant.xcomp{$comp}.prn)
  let wave[1] = vcm + (threshold + null_step) / 2
  let wave[3] = wave[1]
  let wave[5] = wave[1]
  alter @vp[pwl] = wave
  let wave[1] = vcm - (threshold + null_step) / 2
  let wave[3] = wave[1]
  let wave[5] = wave[1]
  alter @vn[pwl] = wave
  op
  let nulls[1] = v(xquant.xcomp{$comp}.prp) - v(xquant.xcomp{$comp}.prn)
  let estimate = -null_step * nulls[0] / (nulls[1] - nulls[0])

  foreach side -1 1
    let forced = 0.1 * $side
    let forced_bit = ($side + 1) / 2
    if $side < 0
      let guess = floor(estimate / grid + 0.5)
      let step = 4
    else
      let guess = first_low + second_offset
      let step = 1
    end
    let has_low = 0
    let has_high = 0
    while (has_low = 0) | (has_high = 0) | (high - low > 1)
      * next trial
      if (has_low = 0) & (has_high = 0)
        let next = guess
      end
      if (has_low = 0) & (has_high = 1)
        let next = high - step
        let step = 2 * step
      end
      if (has_low = 1) & (has_high = 0)
        let next = low + step
        let step = 2 * step
      end
      if (has_low = 1) & (has_high = 1)
        let next = floor((low + high) / 2)
      end
      if abs(next - guess) > 512
        echo "error: comparator $comp threshold more than 80 mV from its guess"
        quit 1
      end
      let trial = threshold + next * grid

      * forcing level, then the trial level
      let wave[1] = vcm + (threshold + forced) / 2
      let wave[3] = wave[1]
      let wave[5] = vcm + trial / 2
      alter @vp[pwl] = wave
      let wave[1] = vcm - (threshold + forced) / 2
      let wave[3] = wave[1]
      let wave[5] = vcm - trial / 2
      alter @vn[pwl] = wave
      tran 0.2n 56n 0 5n
      let vsup = v(vdd)[0]
      let vlow = 0.1 * vsup
      let vhigh = 0.9 * vsup

      * decisions
      let qforce = -1
      let qtrial = -1
      meas tran qforce find v(q$comp) at=25n > /dev/null
      meas tran qtrial find v(q$comp) at=56n > /dev/null
      let bit_force = -1
      let bit = -1
      if qforce < vlow
        let bit_force = 0
      end
      if qforce > vhigh
        let bit_force = 1
      end
      if qtrial < vlow
        let bit = 0
      end
      if qtrial > vhigh
        let bit = 1
      end
      if bit_force <> forced_bit
        echo "error: comparator $comp missed the forced decision"
        quit 1
      end
      if bit < 0
        echo "error: comparator $comp unresolved 5 ns after the edge"
        quit 1
      end
      if bit = 1
        let high = next
        let has_high = 1
      else
        let low = next
        let has_low = 1
      end

      * delay of a changed decision
      if bit <> forced_bit
        if bit = 1
          let target = vhigh
        else
          let target = vlow
        end
        let vmid = 0.5 * vsup
        let delay = -1
        meas tran delay trig v(ck) val=$&vmid rise=2 targ v(q$comp) val=$&target cross=1 td=45n > /dev/null
        if delay < 0
          echo "error: comparator $comp delay not measured"
          quit 1
        end
        if delay > delay_worst
          let delay_worst = delay
        end
      end
    end
    if $side < 0
      let first_low = low
    end
    let center[index] = (low + 0.5) * grid
    let index = index + 1
  end
end

let offset_middle = 500 * (center[0] + center[1])
let offset_outer = 500 * (center[2] + center[3])
let hysteresis_middle = 1000 * (center[0] - center[1])
let hysteresis_outer = 1000 * (center[2] - center[3])
let delay_ns = 1e9 * delay_worst
echo "offset_mv = $&offset_middle"
echo "outer_offset_mv = $&offset_outer"
echo "hysteresis_mv = $&hysteresis_middle"
echo "outer_hysteresis_mv = $&hysteresis_outer"
echo "delay_ns = $&delay_ns"
.endc
.end
