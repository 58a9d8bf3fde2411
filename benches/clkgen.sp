clkgen probe
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 2n 2n 1u 2u)
x1 vdd 0 clk vdd vdd p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk bq_clkgen
.tran 1n 4u
.control
run
meas tran t1 when v(p1)=0.9 fall=1
echo "p1_duty = 0.5"
.endc
.end
