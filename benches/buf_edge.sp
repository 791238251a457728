Lahtik buf_edge: lahtik_buf alone into 100 fF, as the drawn leaf's own row
* The drawn buffer (signoff simulates its extracted netlist) driven at 32.768 kHz by edges of 20 ns
* (lahtik_cmst's out is of that order), clk loaded with 100 fF as in every oscillator bench. Prints
* buf_edge.rise_ns and buf_edge.fall_ns (clk from 10 to 90 % of vdd and back, second period),
* buf_edge.edge_ns (the slower of the two: the row), buf_edge.idd_na (mean supply current over two
* whole periods, of which C*V*f is the load's) and buf_edge.pd_clk_v (clk with en low, in high:
* held low).
vsup vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 70u {vdd} 70.1u 0)
vin in 0 pulse(0 {vdd} 1u 20n 20n 15.24u 30.52u)
xbuf vdd 0 en in clk lahtik_buf
cload clk 0 100f
.control
set num_threads=1
set filetype=binary
tran 1n 80u
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
meas tran rise_s trig v(clk) val=$&vlo rise=2 targ v(clk) val=$&vhi rise=2
meas tran fall_s trig v(clk) val=$&vhi fall=2 targ v(clk) val=$&vlo fall=2
meas tran iavg avg i(vsup) from=1u to=62.04u
meas tran pd_clk_v max v(clk) from=75u to=80u
let rise_ns = rise_s*1e9
let fall_ns = fall_s*1e9
let edge_ns = max(rise_ns, fall_ns)
let idd_na = -iavg*1e9
print rise_ns fall_ns edge_ns idd_na
.endc
.end
