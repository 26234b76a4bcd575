* dfxtp_2 clock to Q at a 10 ps clock slew and 0.5 fF, written apart from the liberty stage's
* decks: the first clock edge stores 0, the second 1 and the third 0 again.
.include header.spice
.include cell.spice
.param ramp={0.01n/0.6}
vsup vdd 0 {vdd}
vclk clk 0 pwl(0 0 0.5n 0 '0.5n+ramp' {vdd} 1.5n {vdd} '1.5n+ramp' 0 2.5n 0 '2.5n+ramp' {vdd} 3.5n {vdd} '3.5n+ramp' 0 4.5n 0 '4.5n+ramp' {vdd})
vd d 0 pwl(0 0 1.5n 0 '1.5n+ramp' {vdd} 3.5n {vdd} '3.5n+ramp' 0)
xdut clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_2
cl q 0 0.5f
.control
tran 1p 6n
* the clock's 50% points of the second and third rising edges
let t_rise = 2.5n + 0.01n / 1.2
let t_fall = 4.5n + 0.01n / 1.2
meas tran q_rise when v(q)=0.9 rise=1 td=2.4n
meas tran q_fall when v(q)=0.9 fall=1 td=4.4n
let epcrit_delay_rise = q_rise - t_rise
let epcrit_delay_fall = q_fall - t_fall
print epcrit_delay_rise
print epcrit_delay_fall
echo "epcrit_done = 1"
.endc
.end
