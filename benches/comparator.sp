quantizer comparator offset and delay
.include cells/quantizer.spice

.param vt=0 vf=0.1 vcm={vdd/2}

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
Xclock clk ck ckb vdd 0 clockgen

* BIAS CURRENT
* The reference is a fixed voltage over a res_high_po resistor, copied into ibias, so the
* ladder current tracks the sheet resistance as it does from the bias block.
Vbg bg 0 1.2
XRref bg ref_sense 0 sky130_fd_pr__res_high_po w=1.41 l=531
Vref_sense ref_sense 0 0
Fbias vdd ibias Vref_sense 1

* V2 SOURCE
* The first clock edge decides vt+vf and the second vt alone, so every trial starts from a known state.
Vp src_p 0 pwl(0 {vcm+(vt+vf)/2} 10n {vcm+(vt+vf)/2} 11n {vcm+vt/2})
Vn src_n 0 pwl(0 {vcm-(vt+vf)/2} 10n {vcm-(vt+vf)/2} 11n {vcm-vt/2})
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

.control
save v(ck) v(q3) v(q6) v(vdd)
let delay_worst = 0
let window = 0.04
let center = vector(4)
let index = 0

* BISECTIONS
* Each threshold is searched twice, once after a decision below it and once after a decision above,
* because the history of v2 moves the string sinks' gate line. The offset is the middle of the two.
foreach comp 3 6
  if $comp = 3
    let threshold = 0
  else
    let threshold = 0.48
  end
  foreach side -1 1
    let forced = 0.1 * $side
    let forced_bit = ($side + 1) / 2
    let low = threshold - window
    let high = threshold + window
    let step = 0
    while step < 9
      let trial = (low + high) / 2
      let applied_force = threshold + forced - trial
      alterparam vt = $&trial
      alterparam vf = $&applied_force
      reset
      tran 0.5n 76n
      let vsup = v(vdd)[0]
      let vlow = 0.1 * vsup
      let vhigh = 0.9 * vsup

      * decisions
      let qforce = -1
      let qtrial = -1
      meas tran qforce find v(q$comp) at=50n > /dev/null
      meas tran qtrial find v(q$comp) at=75.5n > /dev/null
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
        echo "error: comparator $comp unresolved at the read time"
        quit 1
      end
      if bit = 1
        let high = trial
      else
        let low = trial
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
        meas tran delay trig v(ck) val=$&vmid rise=2 targ v(q$comp) val=$&target cross=1 td=52n > /dev/null
        if delay < 0
          echo "error: comparator $comp delay not measured"
          quit 1
        end
        if delay > delay_worst
          let delay_worst = delay
        end
      end
      let step = step + 1
    end

    * a threshold outside the window never moves one bound
    if low = threshold - window
      echo "error: comparator $comp threshold below the search window"
      quit 1
    end
    if high = threshold + window
      echo "error: comparator $comp threshold above the search window"
      quit 1
    end
    let center[index] = (low + high) / 2 - threshold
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
