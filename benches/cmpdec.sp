cmpdec: comparator decision time, from the core's cmp_clk pin to its cmp pin, after an input of the other sign

* as in the core: clock buffer, comparator with its SR latch, output buffer; cmp loaded as the flow loads it
.param level=0.95
vdvdd dvdd 0 {dvdd}

* 20 mV one way for the first decision, then the overdrive the other way from 15 ns, while the clock is high
vsize size 0 dc 1m
vshape shape 0 pwl(0 0 15n 0 15.1n 1)
bip inp_src 0 v = {level} + (0.02 - (0.02 + v(size)) * v(shape)) / 2
bin inn_src 0 v = {level} - (0.02 - (0.02 + v(size)) * v(shape)) / 2

* inputs come from the detector hold capacitors
rip inp_src inp 1k
rin inn_src inn 1k
chp inp 0 0.5p
chn inn 0 0.5p

vclk clk_src 0 pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
xbclk clk_src 0 0 dvdd dvdd cmp_clk sky130_fd_sc_hd__buf_2
xbufk cmp_clk 0 0 dvdd dvdd cmp_clk_b sky130_fd_sc_hd__buf_2
xcmp inp inn cmp_clk_b cmp_p cmp_n dvdd 0 ta_cmp
xbufp cmp_p 0 0 dvdd dvdd cmp sky130_fd_sc_hd__buf_1
cload cmp 0 10f

.control
save cmp cmp_clk dvdd
alter vsize dc = 10m
tran 10p 40n
let half = v(dvdd)[0] / 2
meas tran edge when v(cmp_clk) = half rise=2
meas tran answer when v(cmp) = half fall=1 from=30n
let decision_10mv_ns = (answer - edge) * 1e9
print decision_10mv_ns
destroy all
alter vsize dc = 1m
tran 10p 40n
let half = v(dvdd)[0] / 2
meas tran edge when v(cmp_clk) = half rise=2
meas tran answer when v(cmp) = half fall=1 from=30n
let decision_1mv_ns = (answer - edge) * 1e9
print decision_1mv_ns
destroy all
alter vsize dc = 100u
tran 10p 40n
let half = v(dvdd)[0] / 2
meas tran edge when v(cmp_clk) = half rise=2
meas tran answer when v(cmp) = half fall=1 from=30n
let decision_100uv_ns = (answer - edge) * 1e9
print decision_100uv_ns
destroy all
.endc
.end
