* SUPPLY
Vsupply vdd_src 0 pwl(0 {vstart} {tramp} {vdd})
Rsupply vdd_src vdd 0.2
Cdecouple vdd 0 200p

* REFERENCE CURRENT
Xiref iref vdd 0 iref_source

* CLOCK AND RESET
* Edges of 1 ns, which the clock buffer sharpens. With 0.2 ns edges a clock took a third more
* Newton iterations, most of them in regrowing the step after each corner of the source.
Vclk clk_src 0 pulse(0 {vdd} {tedge} 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 0.2n} {vdd})
Rrst rst_src rst_n 1k

* OUTPUT LOADS
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f
Cq4 q4 0 20f
Cq5 q5 0 20f
Cq6 q6 0 20f
Cdone done 0 20f
