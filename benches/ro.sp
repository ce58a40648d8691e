Solflip ring oscillator: frequency and supply current

* Bias, ring and clock load each on their own source, all ramped in 10 us
vbias vb 0 pwl 0 0 10u {vdd}
vring vr 0 pwl 0 0 10u {vdd}
vload vl 0 pwl 0 0 10u {vdd}

xbias vb 0 ib1 ib2 ibro ib4 ib5 bias
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vib ibro ib 0

xdut clk vr 0 ib ro

* 500 cycles after start-up down to the 80 kHz floor, 14% below the slowest case of the corners,
* crossings and mismatch samples (91.5 kHz, a slow_cold sample)
.param ro_span = 6.3m
.csparam ro_stop = {ro_span}

* Damped trapezoidal rule: undamped, at the 50 ns step the buffer's output rang from point to point
* after an edge, and one point back at the rail read as a runt (four in a fast_hot sample). KLU solver.
.option xmu=0.4 klu

* sequencer's clock input
xbuf clk 0 0 vl vl clkb sky130_fd_sc_hd__buf_1
cseq clkb 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk clkb vr vring#branch vib#branch

* 100 ns puts 50 points in a period at the 200 kHz ceiling, and the edges take their own steps;
* at typical it read 107.52 kHz against 107.38 at 50 ns, in half the points (200 ns read 108.14)
tran 10n $&ro_stop 0 100n
wrdata ro.txt v(clkb)

let vmid = 0.5*v(vr)[length(v(vr))-1]
meas tran t1 when v(clk)=vmid rise=10
meas tran t2 when v(clk)=vmid rise=110
let f_khz = 100/(t2 - t1)/1e3
meas tran iring avg vring#branch from=t1 to=t2
meas tran ibias avg vib#branch from=t1 to=t2
let i_na = (-iring + ibias)*1e9
let i_ring_na = -iring*1e9
let ib_na = ibias*1e9
echo "f_khz = $&f_khz"
echo "i_na = $&i_na"
echo "i_ring_na = $&i_ring_na"
echo "ib_na = $&ib_na"
.endc
.end
